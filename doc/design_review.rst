Design review table
===================

Each finding of the design review of the architecture, R1 to R21, with its failing case, its
severity, the fix or the reason for none, and the test or run that covers it in this project.
"Not built yet" means the part is not in the tree; its rule then stands in the reason of its row
on the pending list, ``signoff/pending``, which every ``make check`` prints.

The last row, S12, is the review of the design change of the architecture's section 12, "The band
over corners": the bias reference on the pin RBIAS, the varactor pair and the sizing loop over them.
One reviewer was given the specification (the architecture's section 2), section 12 and the change
as built (its diff and sources), and nothing else. It ran small probes at tt on trial 722's sizes
with a 40 um or 80 um varactor; the findings it reasoned without a run say so.

Row S13 carries the findings S13a to S13e of the review of the architecture's section 13, "The
window of each corner": the cross-coupled pair, M2 in the isolbox and the map that sets the tuning
source's current. Its failing cases are the review's own probes on trial 722's sizes with a pair
added; the last column names what covers each in this project.

Rows S14a to S14f carry the findings of the review of the architecture's section 14, "The block on
the window's design, and margin after extraction": the pair's share in the tuning replica, the common
mode's benches, the project's own extraction, the refit's margins, the budget and the common mode's
ringing. Each row names the test or run that covers it, or the issue whose run will.

Severity is *high* where the case lets a failing block sign off or fails a row of the
specification, *medium* where it breaks a budget or hides a failure from one bench, and *low*
where it costs margin or time only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - With Rf cut the kick decays, the settled amplitude is microvolts, its 90% is crossed at once
       and the start-up row passes.
     - high
     - The settled amplitude must be at least 150 mV and no longer growing, else 1000; t_start is
       the last upward 90% crossing.
     - Not built yet: the start-up bench and its synthetic traces, fault rf_cut (pending rows
       plan:bench:startup, plan:fault:rf_cut).
   * - R2
     - Two series tank caps with a floating midpoint act as one capacitor, so one cap at half value
       may not move HD2.
     - medium
     - The mis-size is fixed at half value and studied on schematic and extracted netlists before
       the fault goes in. The design is not changed to catch it.
     - Not built yet: tank-cap study, fault tank_cap_missized (plan:fault:tank_cap_missized).
   * - R3
     - DC-coupled NMOS followers sit near 0 V at ss, -40 C, with the tail in triode.
     - high
     - AC-coupled followers (cap_cmim, rppd to a bias of their own).
     - Netlist built, no layout yet. cells/vco_buf.spice holds AC-coupled PMOS followers, each
       gate on an rppd from VBB; tests/test_core_netlist.py checks that no DC path joins X and a
       gate. At ss_cold the outputs sit at 0.755 V with the tails 0.156 V clear of saturation
       (``make core-runs``, "The differential core and its buffers"). The swing row stays
       pending (plan:cell:vco_buf, vco:spec:swing_mvpp).
   * - R4
     - Faults that patch sizes or layout source are checked against the unpatched build.
     - high
     - Every such fault names its build (``make netlists gds``), and sign-off reads build/cells/
       and build/gds/, which the Makefile writes from the sources.
     - The targets exist and ``make run`` builds them before sign-off. No such fault is planted
       yet.
   * - R5
     - A coarse Vtune grid under-reports the KVCO ratio (3.2 on 0.1 V, 2.25 on 0.2 V for a true
       ratio above 3).
     - high
     - A 0.05 V grid of 21 points, never coarsened. An analytic curve of true ratio 3.3 must fail.
     - Band tool built, tuning bench not yet (plan:bench:tuning). tests/test_band.py,
       test_curve_of_true_ratio_3_3_fails_on_the_bench_grid, samples a curve of true ratio 3.3 on
       the 0.05 V grid and gets 3.066, which fails. The fault band_union is caught by sign-off's
       faults check ("The band tool").
   * - R6
     - No corner held slow MOS with low Rf, the weakest start-up case.
     - high
     - 15 corners, ss and ff each at both passive extremes.
     - The locked limits file, checked by ``signoff run`` (lock). ``hopline model`` and
       ``hopline compare`` run ss_cold_bcs.
   * - R7
     - A fixed Vtune-to-gate map gives no oscillation at Vtune 0.1 V at ss cold and breaks test
       (6) at Vtune 1.1 V at ff hot.
     - high
     - The tuning amplifier is referenced to a replica of the tuning source; the sizing loop
       tests (6) at both Vtune ends at every corner.
     - Test (6) and its bands: tests/test_model.py. The sizing loop's cheap stage finds the core's
       roots at both ends of the map at every corner and prunes a trial without one growing
       differential pair there; in its fifth attempt 240 of 800 trials were first pruned so ("The
       sizing loop"). The amplifier is not built yet (plan:cell:tune_amp).
   * - R8
     - Each planted copy gets one core, so the hd2 samples of the fault path alone take 40 min.
     - medium
     - Deck budgets on the extracted netlist: 20 s start-up, 45 s tuning, 20 s an hd2 sample.
     - "Time budget of the sign-off run" holds the whole run on 8 and 2 cores. Deck budgets are
       not measured yet, since no bench exists.
   * - R9
     - Phase noise from a spectrum needs 10 us of settled signal, about 12 min.
     - low
     - Period jitter over about 1000 cycles from ``.ic``, checked once against ``.noise``.
     - Not built yet (plan:stretch:phase_noise_dbc).
   * - R10
     - The tuning deck restarted the oscillator at every point, four times its budget.
     - medium
     - One transient per corner from ``.ic``, stepping Vtune through all points.
     - Not built yet (plan:bench:tuning).
   * - R11
     - Full benches in every trial allow 70 trials in two hours on 8 cores, too few.
     - medium
     - A cheap operating-point and model stage prunes; the transient stage is one start-up and
       five tuning points a corner; counts come from a measured trial time.
     - Run. The cheap stage is DC sweeps and ``hopline modes`` at both ends of the map, about 1.5 s a
       trial over fifteen corners on 8 cores (800 trials in 20 min 21 s); the transient stage is one
       five-point transient a corner. The method against plain TPE on one budget is in "The sizing
       loop", section "The method against plain TPE".
   * - R12
     - The layout step did not fit one work item.
     - low
     - Layout split into four steps.
     - The gyrator alone is laid out, clean in DRC and LVS in ``signoff run``. The rest is
       plan:layout:vco.
   * - R13
     - The charge pump had a stretch row only, so it could never be signed off.
     - high
     - A binding row on systematic UP/DN mismatch, at most 2% over 0.3 to 0.9 V at every
       corner.
     - The locked charge-pump limits hold the row; ``signoff validate`` reads it. The charge
       pump is not built yet (``chargepump:*``).
   * - R14
     - VTUNE drives a resistive subtractor: 3 uA at VTUNE 0.3 V, a 6% static phase error with a
       50 uA pump, 1.5 mV ripple each 20 MHz cycle on 100 pF, drift with both switches off.
     - high
     - VTUNE drives MOS gates only, through an input stage that works from 0.1 to 1.1 V. The own
       row vtune_current_na, at most 10 nA at every corner.
     - The arithmetic holds. Not built yet: the rule is in plan:cell:tune_amp, the own row in
       signoff/vco.toml and on the pending list.
   * - R15
     - In common mode each gyrator is an active loop on its own parasitics and can oscillate,
       unseen by benches that read only differences.
     - high
     - The tank midpoint to VSS through a low rppd as common-mode damping; the sizing loop
       rejects a trial with a growing common-mode root; the own row cm_ratio, at most 0.1.
     - Run. In the gyrator paper's model with the case's values, 100 fF on X gives a growing
       pair at 3.35 GHz (+0.58e9 1/s) and 0.8 pF one at 2.02 GHz. The gyrator of the first sizes at tt
       (model from tests/cases/op_tt.out, each device with its own capacitances, the roots read by
       a script outside the project) is stable with 100 fF (-1.13e9 1/s) and grows with 0.8 pF
       (+0.07e9 1/s at 1.12 GHz); with the two devices' mean capacitances it gave -1.05e9 1/s and
       +0.12e9 1/s at 1.10 GHz. ``hopline deck benches/gyrator_kick.sp --param
       cload=...`` at tt agrees: a 4 fC kick decays with 100 fF (late/early 9.4e-11) and grows
       with 0.8 pF (10.7, to 76 mVpp). 100 fF also decays at tt_cold, ff_cold, ff_hot and
       ss_cold_bcs. Those kick runs used the first sizes. The core's netlist now exists: with its
       4 um x 0.8 um midpoint rppd the common-mode ratio is at most 1.0e-3 at five corners, and
       with the midpoint at 100 kOhm a common-mode oscillation runs beside the differential one
       at tt (ratio 0.19 to 0.36), ``make core-runs``, "The differential core and its buffers".
       One gyrator of the core's sizes alone with 100 fF on X oscillates at tt (peak-to-peak
       454 mV in both windows, ``hopline deck benches/gyrator_kick.sp --corner tt --param
       cload=100f``), so the damping is what holds the core's common mode. ``hopline modes``
       finds both modes' roots with each device's own charges (tests/test_modes.py). It finds the
       committed midpoint too low: the common mode grows at tt, tt_cold, ff_cold, ff_cold_wcs and
       fs_cold at VCTRL 0.6 and 0.7 V, and a common-mode kick at tt grows too (+0.056 against
       +0.028 1/ns at 0.6 V). The core runs above start with 40 mV differential, so the faster
       differential mode takes the swing first. No midpoint from 147 to 406 Ohm holds ff_cold and
       ff_cold_wcs (``make modes-runs``, "The oscillation modes of the core"). Those runs used the
       core's first sizes. The sizing loop rejects a trial with a growing common-mode root at either
       end of the map at any corner, the first fault of 149 of its fifth attempt's 800 trials, and
       its best near miss, now in the sizes, has a common-mode ratio of at most 0.021 ("The sizing
       loop"). The row stays open until a tuning bench measures it.
       Rules in plan:cell:vco_core and plan:step:sizing_loop, own rows cm_ratio and cm_decay_ns
       pending; tests/test_deck_cli.py keeps both loads.
   * - R16
     - A straight tuning line from 1.5 GHz at 0.1 V to 1.9 GHz at 1.1 V covers only 1.58 to
       1.82 GHz over the pump's 0.3 to 0.9 V.
     - high
     - Own rows band_pump_low_ghz at most 1.5 and band_pump_high_ghz at least 1.9 over Vtune 0.3
       to 0.9 V.
     - The arithmetic holds. tests/test_band.py,
       test_straight_line_over_the_full_range_misses_the_pump_range, finds the line covering the
       band over 0.1 to 1.1 V and only 1.58 to 1.82 GHz over 0.3 to 0.9 V, which fails the own rows.
       The own rows are in signoff/vco.toml and on the pending list; the tuning bench is not built
       yet.
   * - R17
     - An envelope A(1 - exp(-t/100 ns)) is taken as settled at 260 ns, so 90% is crossed at
       173 ns instead of 230 ns.
     - high
     - Run until the envelope grows under 1% over the last 100 ns, else 1000. That envelope is
       a synthetic test trace and must give 1000 or above 200 ns.
     - The arithmetic holds (0.9135 A over the last 20 ns, 1.9% growth, false crossing at
       172.6 ns). Not built yet: the rule is in plan:bench:startup.
   * - R18
     - A 400 ns start-up run costs 28 s on the extracted block; rf_cut's 45 serial runs then take
       21 of the 25 minutes.
     - medium
     - A run under 135 mV of envelope 200 ns after EN stops and prints 1000.
     - Not built yet: the rule is in plan:bench:startup; the budget gets the 28 s and 14 s figures when the bench runs.
   * - R19
     - A common-mode tone pulled onto 2 f0 passes cm_ratio, and common-mode roots are checked on
       the schematic only.
     - high
     - Own row cm_decay_ns, at most 30 ns on the extracted netlist at every corner and at Vtune
       0.1, 0.6 and 1.1 V, from a 5 mV common-mode ``.ic``.
     - Own row not built yet: it is in signoff/vco.toml and on the pending list. ``hopline
       modes`` forecasts it on the schematic from the common-mode roots (tests/test_modes.py).
       With the core's first sizes the common mode grows at 10 of 75 points over the fifteen corners
       and VCTRL 0.4 to 0.8 V, and decays in over 30 ns at 7 more (``make modes-runs``, "The
       oscillation modes of the core").
   * - R20
     - A plain current map drives ss cold 2.2 to 2.8 times past its top-of-band current; the load
       leaves saturation at Vtune 1.1 V.
     - high
     - Tuning sets gm, from a constant-gm reference against an rppd, scaled by a Vtune ratio
       clamped outside 0.3 to 0.9 V; swing and saturation are judged at the currents Vtune 0.1
       and 1.1 V give.
     - The sizing loop biases every trial through the constant-gm map from ideal sources, judges
       saturation at the currents that Vtune 0.1 and 1.1 V give and the swing there in the transient
       (tests/test_size.py). The map itself holds the frequency to the rppd, so R and C 10% apart
       move it by about 20%, and no trial of six attempts met the band and the swing together ("The
       sizing loop", section "What held the loop back"). The bias cell and the amplifier are not
       built yet (plan:cell:tune_amp, plan:cell:bias). The band
       search of "The gyrator's model against an ngspice AC sweep" shows the cause on the gyrator
       with ideal bias: one current for all corners needs at least 1.0 mA at ff_hot, where
       ss_cold_bcs has no headroom left.
   * - R21
     - The first tuning point is read 20 ns after start, with 27% of the amplitude error left.
     - medium
     - The first point is held until its envelope changes under 1% over 20 ns; any point whose
       envelope moves 1% or more across its window fails the bench.
     - Not built yet: the rule is in plan:bench:tuning.
   * - S12
     - (a) The loop read the KVCO ratio on five transient points. A 40 um varactor with VVAR from
       1.2 to 0 V at tt gave 4.41 on the 0.05 V grid and 2.52 on the loop's points, so a failing
       row passed. (b) The cheap stage judged the common mode by its sign alone. With VVAR from
       0.9 to 0.5 V the common mode at Vtune 0.6 V took 3542 ns to fall tenfold against the row's
       30 ns, and trial 722 without a varactor takes 47 to 53 ns. (c) It judged three points of
       the map, and the same design's common mode grows at Vtune 0.65 and 0.70 V alone. (d) VVAR
       stepped by up to 0.3 V with 1 ns ramps kicked the common mode, cm_ratio 0.540 at Vtune
       0.45 V against 0.076 with finer steps, and the settling of a point was not checked. (e) The
       common-mode verdict hung on VVAR's source impedance: an ideal VVAR gave +0.089 1/ns at
       Vtune 0.9 V, 30 Ohm in series -0.022 1/ns. (f) ``hopline core`` held VVAR at one level
       (reasoned). (g) The swing was weighted as every other row (reasoned). (h) VVAR levels
       could reach the rails, and the outside resistor repeats k (reasoned).
     - (a), (b) high; (c), (d), (e), (f) medium; (g), (h) low
     - (a) The transient steps through the map's 0.05 V grid, thirteen points. (b) The cheap
       stage fails a point whose common mode takes over the row's 30 ns to fall tenfold, and adds
       the miss to the shortfall. (c) It judges the modes at every point of the 0.05 V grid. (d)
       VVAR steps with the grid, and a point whose swing moves 1% or more across its window
       gives a negative margin. (e) The varactors' wells reach VVAR through an rppd in the core,
       sized by the loop, which damps the common mode as the tank's midpoint rppd does; the
       tuning amplifier's own output impedance stands for the issue that builds it. (f)
       ``hopline core`` and ``hopline modes`` take ``--vvar``. (g) The swing's weight is 2. (h)
       The space keeps VVAR 0.1 V inside the rails. The outside resistor stays a variable, in a
       narrow range, since the bias cell needs its value.
     - tests/test_stages.py (the grid, the decay just past 30 ns and just inside, the middle
       point), tests/test_size.py (the settling margin just past 1%), tests/test_varactor.py (the
       well rppd moves the common mode alone, the varactor's capacitance against an AC run and
       the in-circuit reading), and the attempts of "The sizing loop", section "The band over
       corners".
   * - S13
     - (a) The pair's figures were taken at a fixed load current of 0.25 mA, where the map gives
       0.122 mA at ss_cold. The pair sits at V(X) = VGS1, so its current per device fell from
       31.5 to 11.6 uA, and a 20 um / 0.35 um pair gave 183 mVpp at ss_cold against the row's 300.
       (b) The pair does nothing for the top of the band at ff_hot_wcs (1.861 GHz with it, 1.859
       without), where V(X) is 0.24 V and the tuning source leaves saturation. (c) The rf_cut
       argument took the wrong corner: at ss_cold_bcs Rf at 3 um no longer oscillates, while at tt
       2 um still oscillates with the pair, and such runs last 400 ns, not the 200 ns of a stopped
       run. (d) The bias cell and the tuning amplifier copy the tuning source alone, while the
       pair's 12.5 to 84.5 uA per device flows through M2. (e) cm_ratio 0.2 at ff_cold, VCTRL
       0.45 V, below the band, was left out of the summary.
     - (a), (b), (c), (d) high; (e) low
     - (a) ``hopline core`` runs at the corner's load current from the map, ``--fixed-bias`` at
       the sizes file's. (b) The isolbox and the pair are choices of the sizing space, and the
       cheap stage reports each device's margin less the peak swing at its node; the transient
       stage judges the headroom walls. (c) ``hopline negative`` takes the Rf at which the
       gyrator's own Re(Zin) turns positive across the band at the core's operating point at
       every corner and point of the map, alone and with the load on Y. On the window attempts'
       best the least loaded cut is 1.179 um (ff_hot_wcs); at 1.15 um ss_cold_bcs does not
       oscillate and tt does, out of the band with an envelope under 75 mV, as the review
       foresaw. The start-up bench is not built yet, so the fault stays pending with these
       figures. (d) The tuning amplifier takes a copy of the pair's
       current out of its replica, and the loop's map holds M2's own gm to the target (S14a).
       (e) None needed: the cheap stage judges every point of the 0.05 V grid.
     - (a) tests/test_core.py (sizes without a map need ``--fixed-bias``). (b) tests/test_pair_space.py,
       tests/test_stages.py (margins rank and are no fault, each margin loses the swing at its
       own node). (c) tests/test_negative.py and the rf_cut study of "The sizing loop", section
       "The window attempts". (d) See S14a. (e) tests/test_stages.py (every point of the
       grid).
   * - S14a
     - A pair copy taken off the amplifier's reference is scaled by the Vtune ratio: matched at the
       map's low end it takes 6 to 14% too much from M2 at the top, and ff_cold_wcs's top falls from
       1.881 GHz to about 1.78 to 1.83 GHz.
     - high
     - The copy is one pair device at one tuning-source finger's share, its gate on NPR, set by M1's
       replica at the loads' current density, and its drain on VCTRL, so it is taken out after the
       ladder's sum ("The VCO", section "The pair's share"). The loop's map holds M2's own gm to the
       target, the pair's current included.
     - tests/test_tuning_map.py (the map holds M2's own gm whatever the pair takes, the lookup's
       ends, a gm that dips, a missing column), tests/test_pin_bias_cells.py (the copy's wiring and
       size), tests/test_vco_map_hand.py (the copy against the pair's current at tt), and ``make
       vco-map`` on sizes/vco_window_map_refined.toml at both ends and every point between at all
       fifteen corners ("The VCO", section "The pin design's map"; every corner a listed miss in
       tests/misses.md, none for the copy, which leaves the replica 0.664 to 0.715 of the sum).
   * - S14b
     - A bench with XP tied to XN cannot show the common mode of a running core; tied, each pair
       device damps with its whole gm, which it does not at ff_hot_wcs's peak.
     - medium
     - The tied bench is the common-mode half circuit at the operating point, which is what
       cm_decay_ns defines; the running core's common mode is judged by cm_ratio at every point.
     - benches/cmtied.sp, the block with XP tied to XN, is sign-off's bench for cm_decay_ns at Vtune
       0.1, 0.6 and 1.1 V at all fifteen corners (7.7 to 12.7 ns on the schematic); ``make cm-runs``
       puts the untied kick and ``hopline modes`` at Vtune 0.6 V beside it at every corner, and
       tests/test_cm_benches.py holds the tie and the modes at tt ("The VCO", section "Sign-off on the
       schematic"). The untied kick is a listed miss in tests/misses.md.
   * - S14c
     - Fault copies of a cell in the isolbox would read a stale extracted netlist, so
       buffer_short_swing would pass.
     - high
     - The project's own extraction is built from the GDS in every build, fault builds included,
       and never committed.
     - Not built yet. The core is laid out (layout/vco_core.py), and sign-off's extraction stops on
       its isolboxes; the project has no extraction of its own yet, since the kit has no KLayout
       parasitic deck ("The layouts and their own checks", section "LVS and extraction").
   * - S14d
     - cm_ratio and the core current carry no margin in the refit: ss_hot_bcs read 0.10 against
       0.1, and winning back the extraction's loss with current takes 5.30 mA to about 7.6 to 8.4 mA.
     - medium
     - The loop's targets carry margins on every row that extraction can move (2% on the band's
       edges, 10% on the swing and the current, cm_ratio 0.05, cm_decay_ns 27); the limits stay.
     - Partly built. The fourth attempt's least margins by row and corner ("The sizing loop", section
       "The fourth attempt on the hardware's map") and sign-off's on the block's schematic ("The VCO",
       section "Sign-off on the schematic"): the band's edges hold 2.4% at least (the pump band's top,
       ff_cold_wcs), the core current 33%, cm_ratio reads 0.0016 and cm_decay_ns 12.7 ns at most,
       and the swing holds 2.5% (ss_cold_bcs), under the 10% aimed at. Not built: the refit on the
       extracted load, after the core's layout.
   * - S14e
     - The 2-core budget has no room for DRC, LVS and extraction once start-up, Monte Carlo and the
       faults are in: 84.7 core-minutes of decks, 42.3 min on 2 cores perfectly packed.
     - medium
     - Each issue that adds a deck measures it on 2 cores before it lands and keeps doc/budget.md
       true; time is won with faster decks.
     - doc/budget.md, section "The block of the fourth attempt": each sign-off deck on the block as
       delivered, and ``.ci/run`` on 8 and 2 cores.
   * - S14f
     - cm_ratio counts the common mode's ringing after each step of the map: 0.163 at ss_hot (k 33.3)
       and 0.0984 at ss_hot_bcs on the best, where the last 15 ns of the same hold read 0.0001 and
       0.0003.
     - high
     - hopline.trace counts a common-mode tone only where its amplitude over the window's second
       half is at least half of that over the first, each half fitted with the tone and the even
       harmonics beside it, after the even harmonics are taken out of the common mode. The sizing
       loop and sign-off's tuning bench read the same function.
     - tests/test_trace.py with tests/cases/traces.toml: a 2.75 GHz tone decaying tenfold in 10 ns
       reads 4.5e-7 where it read 0.229, a steady tone of 0.11 of the fundamental reads 0.1100 and
       fails, one of 0.09 reads 0.0900 and passes, a growing tone counts, a ring beside a steady
       tone gives the steady one in both orders, and shares of 0.52 and 0.48 lie either side of the
       rule.
   * - B1
     - 10 pF beside the resistor on RBIAS: the bias loop relaxes at every corner.
     - high
     - A MOS capacitor on NGR; the loop settles with up to 15 pF.
     - Rows bias_pin_ripple_ua and bias_pin_swing_mvpp ("The VCO", "A capacitance on RBIAS").
   * - B2
     - The port table allowed 15 pF on RBIAS, where the block misses the start-up row at the cold
       corners.
     - medium
     - The port table holds RBIAS to 10 pF.
     - "A capacitance on RBIAS" in "The VCO".

Lesser points
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - point
     - status
   * - core nodes XP and XN everywhere
     - not built yet (vco_core)
   * - core current printed as a magnitude
     - not built yet (tuning bench)
   * - own .spiceinit with the kit's OSDI lines
     - hopline/spice.py writes one into each run folder, with the kit's OSDI files by full path and
       one thread (tests/test_spice.py)
   * - tank midpoint DC path
     - not built yet (vco_core)
   * - ``[[rebuilt]]`` against a separately built netlist
     - signoff/vco.toml compares the committed cells/ with build/cells/, which ``make netlists``
       writes from the sizes file
   * - kick through a port or ``.ic`` without uic
     - benches/gyrator_kick.sp kicks through a current pulse into X; the start-up bench is not
       built yet
   * - MIM top plate first in the schematic
     - not built yet (vco_core)
   * - hd2_pass 0 for a sample that does not oscillate
     - not built yet (hd2 bench)
   * - a hung ngspice is a failure
     - hopline/spice.py raises on a time-out, an error and a run that prints no figure
       (tests/test_spice.py, tests/test_op.py)
   * - HD2 Monte Carlo signed off at tt, said in the datasheet
     - not built yet (datasheet)
   * - trnoise does not repeat, so phase noise gates nothing
     - the locked row is a stretch row
   * - load headroom at ss, -40 C
     - the gyrator with ideal bias leaves 0.107 V at ss_cold (``make gyrator-op``, "The gyrator's first
       sizes");
       the PMOS load is not built yet
