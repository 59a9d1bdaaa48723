# Misses

Tests kept as strict xfail because the product code is wrong. Each passes once the code is fixed, and then its
xfail mark goes.

| Test | What the code does |
|------|--------------------|
| `test_op.py::test_model_against_ngspice_ac_at_two_points[vco_trial722.toml]` | The model is the gyrator paper's Fig. 2, now with each device's own Cin, Cout and Cgd, and Fig. 2 has no transcapacitance. PSP gives M1 (0.7 um long at the core's sizes) a drain-to-gate transcapacitance cdg of 92.62 fF against a cgd of 0.24 fF at tt, which acts as a lag on gm1. At tt the model gives 1.20 + j45.86 Ohm at 1 GHz where ngspice's AC gives -5.78 + j41.51 Ohm (a wrong sign of Re), and 9.13 + j205.04 Ohm at 2 GHz against -93.57 + j136.19 Ohm. A nodal solve with PSP's whole charge matrix (`hopline.compare.zin_charges`) comes within 1.1% and 2.7% of the AC at 1 and 2 GHz here, and 0.9% and 2.0% in the isolbox. With the means of the two devices' capacitances, as before, the error at trial 722 (sizes/vco_trial722.toml) was 1.43 at 1 GHz; with each device's own it is 0.20. "The gyrator's model against an ngspice AC sweep", section "At the core's sizes". |
| `test_op.py::test_model_against_ngspice_ac_at_two_points[vco_window_map_refined.toml]` | The same miss with M2 in the isolbox, the window attempts' best: the model gives 1.80 + j46.43 Ohm at 1 GHz where the AC gives -3.29 + j43.84 Ohm, with M1's cdg at 64.57 fF against its cgd of 0.21 fF (tt). See the row above. |
| `test_vco_map_grid.py::test_the_real_map_keeps_to_the_ideal_within_the_grid[vco_trial722.toml-*]` at tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_hot and fs_hot | Trial 722's bias and tuning amplifier, written from sizes/vco_trial722.toml, give a VCTRL that stands up to 0.099 V of Vtune off the sizing benches' ideal map (ss_hot_bcs, Vtune 0.9 V) and a load current, at the bias's sink, up to 51.0 uA off it (ss_hot_bcs), against the loop's 0.05 V and 10 uA. The two constant-gm loops follow the resistor corner as about R^-1.25 where the ideal map's currents go as R^-1.6, and the replica of the tuning source sits at VDS = VCTRL where the core's sources sit at V(X). "The VCO", section "The real map against the ideal one", gives each corner's figures. |
| `test_vco_map_grid.py::test_the_real_map_keeps_to_the_ideal_within_the_grid[vco_window_map_refined.toml-*]` at all fifteen corners | The pin design's one constant-gm loop on RBIAS feeds both M1's and M2's currents, which follow temperature differently, so the load current that the bias sets runs from -65.0 uA (ss_hot, -18%) to +30.5 uA (ff_cold, +19%) off the ideal map's, against the loop's 10 uA; and the ladder's rounded ends put VCTRL up to 0.063 V of Vtune low at Vtune 0.1 V (cold corners) and 0.067 V high at 1.1 V (ff_cold), against 0.05 V. The pair's copy leaves the replica 0.664 to 0.715 of the sum, so no corner fails for it. "The VCO", sections "The bias on the pin reference" and "The pin design's map". |
| `test_vco_map_grid.py::test_the_real_map_keeps_to_the_ideal_within_the_grid[vco.toml-*]` at tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, sf_hot, fs_cold and fs_hot | The fourth attempt's block, the pin design with its bias and ladder scaled to the new map: the same two causes as the row above, the one loop's temperature and the ladder's rounded ends. The load current runs from -65.3 uA (ss_hot, -19%) to +30.5 uA (ff_cold, +19%) off the ideal map's, and VCTRL stands for a Vtune up to 0.052 V low at 0.1 V (cold corners), 0.060 V high at 1.1 V (ff_cold) and 0.060 V low at 0.9 V (fs_hot). "The VCO", section "The block of the fourth attempt". |
| `test_modes.py::test_the_predicted_frequency_against_a_kicked_transient[vco_window_map_refined.toml]` and `[vco.toml]` | With the cross-coupled pair and M2 in the isolbox, `hopline.modes` predicts the growing differential root's frequency about 10% over the core kicked differentially at tt, VCTRL 0.6 V: 2.017 GHz against 1.838 GHz on the window attempts' best and 2.030 GHz against 1.852 GHz on the fourth attempt's, where trial 722, with neither, agrees within 3%. The cause is not found yet. The sizing loop reads its frequencies from transients, and `hopline map` uses the prediction only for the difference between two maps, so no figure of the band rests on it. |
| `test_vco_map_hand.py::test_the_load_current_is_the_load_loop_times_its_mirrors[vco.toml]` | On the block as delivered the load current that the bias sets, read by `hopline map` at tt and Vtune 0.1 V, is 0.218 mA where the loop's current times the copy's, the sink's and the core's mirror ratios gives 0.200 mA, 8.7% over against the test's 5%; trial 722's bias keeps within it. Which mirror of the chain carries the error is not measured yet. "The VCO", section "Checks of the figures". |
| `test_kit_rules.py::test_the_kit_deck_flags_what_our_check_flags[lu_b_partly_beyond]` | A miss of the kit's KLayout DRC deck, which sign-off runs and the project does not edit. Its LU.b drops an N+ shape that touches the ties grown by 20 um anywhere, so an N+ area running from 5 to 25 um off its tie passes. `hopline.kit_rules` flags it, and `make layout-checks` runs it on every laid-out cell. |
| `test_kit_rules.py::test_the_kit_deck_flags_what_our_check_flags[lu_b_uncontacted_tie]` | The kit deck's LU.b takes any pSD Activ in the p-well for a tie, with or without a contact. `hopline.kit_rules` wants a contact over it. |
| `test_kit_rules.py::test_the_kit_deck_flags_what_our_check_flags[lu_b_diagonal]` | The kit deck grows the ties by 20 um in 40 octagon steps of 0.5 um, which reaches up to 21.6 um between the axes and the diagonals, so an N+ area 21 um off at 22.5 degrees passes. |
| `test_kit_rules.py::test_the_kit_deck_flags_what_our_check_flags[m1_e_both_wide]` | The kit deck's M1.e separates Metal1 from its wide part with shielding, and each of two wide lines shields the other, so two lines wider than 0.3 um at 0.219 um pass. M2.e to M5.e, M1.f, M2.f to M5.f and TM2.bR are written the same way. |
| `test_kit_lvs.py::test_the_core_layout_matches_its_schematic` | A design miss between the core's layout and its sizes. layout/vco_core.py draws each M2's isolbox 22.34 x 9.11 um, since the sizes file's 21.76 x 5.79 um (from the sizing loop's 1.5 um margin round M2) leaves a p-well 3.69 um tall, which cannot hold M2's 2.79 um fingers with their straps, the inner ptap ring and the kit's clearances. The kit's KLayout LVS pairs every other device, and matches all 19 once the schematic's isolbox takes the drawn size. It also finds the isolboxes' n-well terminal on no net, where the schematic ties it to VDDC: the kit's deck connects that terminal to nothing but the device. The drawn box adds 78 um2 of junction on each X that no simulation holds yet. "The layouts and their own checks", section "The core". |
| `test_hand_design.py::test_the_cheap_stage_passes_the_hand_design` | A design miss, not a waived check. The hand-moved design of sizes/vco_hand.toml, with the cross-coupled pair and M2 in the isolbox, is pruned by the cheap stage for its common mode alone: it falls tenfold in 30.2 to 44.5 ns at ten corners (tt, tt_cold, ss_cold, ss_hot, ff_cold, ss_cold_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold, fs_cold) against the own row cm_decay_ns's 30 ns. A transient with XP and XN tied reads 26.7 ns at tt and 33.7 ns at ff_cold (VCTRL 0.6 V), so the miss is real at ff_cold. The same design with the load mirror at two fingers and the gate rppd at 10 um (sizes/vco_hand_cm.toml) passes. "The sizing loop", section "The pair and the isolbox in the loop". |
| `test_modes.py::test_the_common_mode_decay_against_a_transient_with_x_tied[ff_cold]` | `hopline.modes.decay_ns` takes the envelope at X as the sum of the modes' magnitudes, a bound that the real response stays under. With the pair's lightly damped common-mode pair near 2.4 GHz beside the slow real root of the load mirror's gate, it reads 45.2 ns at ff_cold (hand-moved design, VCTRL 0.6 V) where a transient with XP and XN tied falls tenfold in 33.7 ns; at tt the two agree within 0.4%. The cheap stage can therefore prune a design whose common mode meets the row. |
| `test_trace.py::test_a_dying_kick_is_no_oscillation` | `hopline.trace.figures` calls a window oscillating when its differential swing is at least 10 mVpp with ten upward crossings, however fast it decays. A kick falling to a quarter across the window counts, with a settle figure of about -75%. In the sizing loop the settling margin fails such a point, so no trial scores on it, but `hopline size --show` prints the corner as oscillating at every point; near the start-up edge of the rf_cut study a point at 10 mVpp falling 76% across its window read so. |
| `test_cm_benches.py::test_the_untied_kick_can_read_a_decay_up_to_the_row_s_limit` | A design miss of the bench, not of the block. benches/cmkick.sp puts 5 mV on both XP and XN of the running block, and the differential mode grows out of the solver's rounding and reaches 10 mV within 10.5 to 30.4 ns of the kick (the block of sizes/vco.toml, the 45 points of `make cm-runs`), where the post-script stops reading. A decay is read only where it ends in the first nine tenths of that, so the bench cannot tell a decay near the own row cm_decay_ns's 30 ns from a growing common mode. Sign-off reads the row on benches/cmtied.sp, the common-mode half circuit with XP tied to XN; where both read, the two agree within 0.46%, and the untied kick prints 1000 at fs_cold, Vtune 1.1 V. "The VCO", section "Sign-off on the schematic". |
