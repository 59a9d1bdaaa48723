# Misses

Tests kept as strict xfail because the product code is wrong. Each passes once the code is fixed, and then its
xfail mark goes.

| Test | What the code does |
|------|--------------------|
| `test_op.py::test_model_against_ngspice_ac_at_two_points[vco.toml]` | `hopline.op.to_params` gives the model one Cin, Cout and Cgd, the means of M1's and M2's, as the paper takes them equal. At the core's first sizes (sizes/vco_first.toml) M1's Cin is 227 fF and M2's 34 fF (tt), so the mean of 131 fF is far from both. The model then gives Re(Z) of +0.16 Ohm at 1 GHz where ngspice's AC gives -5.2 Ohm, and Im(Z) of 89 Ohm where the AC gives 37 Ohm. The sizing loop's sizes, now in sizes/vco.toml, fail it too. The gyrator's first sizes, with the two devices' Cin within 12%, pass. |
| `test_vco_map_grid.py::test_the_real_map_keeps_to_the_ideal_within_the_grid` at tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, ss_cold_bcs, ss_hot_bcs, ff_cold_wcs, ff_hot_wcs, sf_hot and fs_hot | The committed bias and tuning amplifier (cells/bias.spice, cells/tune_amp.spice) give a VCTRL that stands up to 0.099 V of Vtune off the sizing benches' ideal map (ss_hot_bcs, Vtune 0.9 V) and a load current up to 65 uA off it (ss_hot_bcs), against the loop's 0.05 V and 10 uA. The two constant-gm loops follow the resistor corner as about R^-1.25 where the ideal map's currents go as R^-1.6, and the replica of the tuning source sits at VDS = VCTRL where the core's sources sit at V(X). "The VCO", section "The real map against the ideal one", gives each corner's figures. |
| `test_hand_design.py::test_the_cheap_stage_passes_the_hand_design` | A design miss, not a waived check. The hand-moved design of sizes/vco_hand.toml, with the cross-coupled pair and M2 in the isolbox, is pruned by the cheap stage for its common mode alone: it falls tenfold in 30.2 to 44.5 ns at ten corners (tt, tt_cold, ss_cold, ss_hot, ff_cold, ss_cold_bcs, ff_cold_wcs, ff_hot_wcs, sf_cold, fs_cold) against the own row cm_decay_ns's 30 ns. A transient with XP and XN tied reads 26.7 ns at tt and 33.7 ns at ff_cold (VCTRL 0.6 V), so the miss is real at ff_cold. The same design with the load mirror at two fingers and the gate rppd at 10 um (sizes/vco_hand_cm.toml) passes. "The sizing loop", section "The pair and the isolbox in the loop". |
| `test_modes.py::test_the_common_mode_decay_against_a_transient_with_x_tied[ff_cold]` | `hopline.modes.decay_ns` takes the envelope at X as the sum of the modes' magnitudes, a bound that the real response stays under. With the pair's lightly damped common-mode pair near 2.4 GHz beside the slow real root of the load mirror's gate, it reads 45.2 ns at ff_cold (hand-moved design, VCTRL 0.6 V) where a transient with XP and XN tied falls tenfold in 33.7 ns; at tt the two agree within 0.4%. The cheap stage can therefore prune a design whose common mode meets the row. |
| `test_trace.py::test_a_dying_kick_is_no_oscillation` | `hopline.trace.figures` calls a window oscillating when its differential swing is at least 10 mVpp with ten upward crossings, however fast it decays. A kick falling to a quarter across the window counts, with a settle figure of about -75%. In the sizing loop the settling margin fails such a point, so no trial scores on it, but `hopline size --show` prints the corner as oscillating at every point; near the start-up edge of the rf_cut study a point at 10 mVpp falling 76% across its window read so. |
