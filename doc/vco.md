# The VCO

The top cell `vco` holds the core and its buffers ("The differential core and its buffers"), the bias
cell and the tuning amplifier. It makes its own bias currents and its own VCTRL from VTUNE, so the
benches that the sizing loop ran with ideal sources can now run on the block as delivered. All three
new cells are generated from sizes/vco.toml by `make cells` and committed in cells/. None has a layout
yet.

| port | direction | what it is |
|---|---|---|
| VDDC | supply | the core's 1.2 V |
| VDD | supply | 1.2 V for the buffers, the bias and the tuning amplifier |
| VSS | ground | |
| EN | input | high runs the block; low turns every bias branch off |
| VTUNE | input | tuning voltage, 0.1 to 1.1 V, on MOS gates only |
| RBIAS | pin | the outside reference resistor; left open with the rppd reference, which the sizes use |
| OUTP, OUTN | output | the buffers' outputs, 200 fF each in the benches |

| instance | cell | nets |
|---|---|---|
| XCORE | vco_core | XP XN VCTRL, VVAR at VSS (no varactor), IBP, VDDC |
| XBUF | vco_buf | XP XN OUTP OUTN, VBB at VDD for the NMOS followers, ITAIL |
| XBIAS | bias | EN RBIAS IBP ITAIL NBT |
| XTUNE | tune_amp | VTUNE VCTRL EN NBT |

## The bias cell

Two constant-gm loops (beta multipliers) set the currents, since M1 and M2 need currents that follow
the corners differently: at the core's sizes the ideal load current over the ideal tuning current at
the map's low end runs from 0.92 at the cold fast corners to 1.50 at ss_hot_bcs. Each loop is a diode
A and a device B, k times wider, with an rppd in B's source, fed by a PMOS mirror from VDD.

| loop | A | k | rppd | current at tt | feeds |
|---|---|---|---|---|---|
| tuning | NMOS 1.57 um / 0.2 um, M2's kind | 16 | 1 um x 14 um | 47.5 uA | NBT, the tuning amplifier's unit current |
| load | NMOS 2.17 um / 0.7 um, M1's length | 12 | 1 um x 28 um | 23.0 uA | IBP, the loads' mirror in the core, and ITAIL, the buffers' tails |

The loops were chosen by probe scans of loop variants (device width and length, k and the rppd's
length), an operating point each at all fifteen corners, for the least spread of the ideal current
over the loop's current; the currents at tt are the scan's. Copies of the loops' PMOS mirror set the three
outputs: NBT carries the base current of the tuning amplifier (1/13 of the tuning current at the map's
low end, 12.3 uA at tt), IBP draws 1/35 of the load current out of the core's diode, and ITAIL feeds
the buffers' tail diode. The copies' widths were set against the ideal map at tt.

Each loop has a start-up circuit: a long PMOS holds node SU high until A conducts, and SU turns on a
small NMOS that pulls B's side of the mirror down. EN low pulls each loop's PMOS gate to VDD and NMOS
gate to VSS and holds SU low, so every copy is off. The bias is built for the rppd reference and NMOS
followers only; the netlister refuses the pin reference, since both loops would need their resistor
off chip, and PMOS followers, whose tails would need a current drawn out of ITAIL.

## The tuning amplifier

VTUNE goes to the gates of twelve differential pairs, one for each step of the map's 0.05 V grid. The
other gate of pair k sits on a tap of a string of 48 equal rppd from VDD, at 0.325 + 0.05 k V, halfway
between two grid points, so the taps are ratios of VDD and follow no corner. Once VTUNE passes its
tap, a pair steers its tail into the replica of one tuning-source finger, whose gate is VCTRL. The
replica also takes the base current from NBT, so that VCTRL at Vtune 0.3 V or below gives the core the
map's low-end current, and each tail adds one step of the ideal map's current. Below 0.3 V every pair
is off, above 0.9 V every pair is on, which holds the map outside 0.3 to 0.9 V.

The pairs on taps under 0.6 V are PMOS and those above NMOS, so that each pair keeps its tail in
saturation over VTUNE from 0.1 to 1.1 V. The tails are whole numbers of one unit device, the counts
of the ladder table, 9 to 15 units of 1/40 of the base current, taken from the ideal map's steps at
tt. The NMOS pairs' current reaches the replica through a PMOS mirror. EN low opens the string at the
top and pulls VCTRL to VSS.

The amplifier has no VVAR driver yet, and the netlister refuses sizes with a varactor.

## The real map against the ideal one

`make vco-map` (`hopline map`, build/vco_map/) runs benches/vco_map.sp, a DC sweep of VTUNE over
0.1 to 1.1 V in 0.05 V steps on the top cell, at each corner, and the sizing loop's sweeps for the
ideal map of the same sizes. It reads VCTRL, the load current (the core's load device), the buffers'
tail current and the current into VTUNE. For each point it finds the Vtune at which the ideal map
gives the real VCTRL, and the frequency that `hopline modes` predicts from each map. A corner passes
when the real VCTRL stands for a Vtune within one step of the grid, 0.05 V, of the ideal and the load
current is within one step of the loop's sweep of it, 10 uA, at every point.

Run on the tree of the commit that adds this section, 8 workers, 3.5 s.

| corner | Vtune error (V), at Vtune | VCTRL error (mV) | load current error (uA) | ideal load current (mA) | tail current (mA) | largest VTUNE current (nA) | frequency error (MHz), at Vtune | verdict |
|---|---|---|---|---|---|---|---|---|
| tt | -0.038, 0.90 | +7.6 | -5.6 | 0.183 | 2.04 | 0.14 | +32, 0.30 | pass |
| tt_cold | -0.035, 0.90 | -5.4 | -3.5 | 0.136 | 1.62 | 0.07 | -25, 0.90 | pass |
| tt_hot | -0.050, 0.90 | +13.6 | -12.9 | 0.269 | 2.79 | 0.25 | +43, 0.30 | fail |
| ss_cold | -0.048, 0.90 | -6.9 | -20.6 | 0.122 | 1.34 | 0.02 | -79, 0.90 | fail |
| ss_hot | -0.058, 0.90 | -12.3 | -32.1 | 0.240 | 2.36 | 0.07 | -69, 0.90 | fail |
| ff_cold | +0.044, 1.10 | +9.4 | +22.5 | 0.154 | 1.96 | 0.25 | +92, 0.30 | fail |
| ff_hot | +0.057, 0.30 | +18.8 | +15.4 | 0.306 | 3.33 | 0.89 | +93, 0.30 | fail |
| ss_cold_bcs | -0.068, 0.90 | -11.0 | -36.4 | 0.166 | 1.74 | 0.02 | -112, 0.90 | fail |
| ss_hot_bcs | -0.099, 0.90 | -23.0 | -64.6 | 0.330 | 3.05 | 0.08 | -105, 0.90 | fail |
| ff_cold_wcs | +0.074, 1.10 | +11.1 | +24.9 | 0.113 | 1.53 | 0.23 | +114, 0.30 | fail |
| ff_hot_wcs | +0.068, 0.30 | +19.2 | +28.3 | 0.223 | 2.59 | 0.83 | +115, 0.30 | fail |
| sf_cold | +0.027, 0.30 | +7.0 | -8.2 | 0.138 | 1.60 | 0.11 | -26, 0.90 | pass |
| sf_hot | +0.049, 0.30 | +15.4 | -18.0 | 0.272 | 2.78 | 0.38 | +45, 0.30 | fail |
| fs_cold | -0.037, 0.90 | -5.7 | +4.1 | 0.135 | 1.63 | 0.09 | +33, 0.30 | pass |
| fs_hot | -0.059, 0.90 | -13.2 | -7.9 | 0.266 | 2.80 | 0.26 | +46, 0.30 | fail |

Each error is the worst over the 21 points, real minus ideal. Four corners keep within the grid. The
worst frequency error is +115 MHz at ff_hot_wcs, about three steps of the grid, and the worst VCTRL
error 0.099 V of Vtune at ss_hot_bcs. tests/test_vco_map_grid.py holds each corner to the grid; the
eleven that fail are strict misses (tests/misses.md).

Three causes show in the figures.
- The loops follow the resistor corner less than the ideal map does. The ideal currents go as about
  R^-1.6 (ss_hot against ss_hot_bcs), the loops' as about R^-1.25, so at bcs the currents run low
  (load current -22% at ss_cold_bcs) and at wcs high (+22% at ff_cold_wcs).
- The replica sits at VDS = VCTRL, the core's tuning sources at VDS = V(X), so the same current needs
  a different gate voltage in each. The ladder's counts were taken from the current steps, and VCTRL
  runs low at the top of the map at the slow corners.
- Each pair turns over about 0.1 V of VTUNE, more at the hot corners, so the map's corners at 0.3 and
  0.9 V are rounded: VCTRL is high at 0.3 V at the hot fast corners and low at 0.9 V.

The largest current into VTUNE is 0.89 nA, at ff_hot, the gate leakage of the 24 input devices,
against the own row vtune_current_na's 10 nA. The row stays on the pending list until sign-off's
tuning bench measures it on the block and its layout.

## Checks of the figures

tests/test_vco_map_hand.py runs the bench at tt and checks its figures against a hand calculation:
the load current at Vtune 0.1 V against the load loop's current times the copy, the sink and the
core's mirror ratios (within 5%), and the tail current against the loop's current times the tail
copy and the buffers' mirror ratio (within 6%). With EN low the block draws 0.17 uA from VDD and 0.05
uA from VDDC at tt (the same test holds it under 1 uA), against 4.4 mA and 1.2 mA with EN high. After
EN rises, VCTRL reaches 95% of its value in 84 ns at tt (the same test file's transient). A probe of
the same transient at five more corners, not committed, gave 83 to 103 ns; this time counts against the
start-up row's 200 ns once the start-up bench runs on the block.

## Sign-off on the schematic

`signoff run` measures the tuning bench's rows and the own row cm_decay_ns on the block's schematic
(the items ROW/schematic) until the layout exists. The block and its parts are cells of the sign-off
configuration with no layout yet.

| bench | deck | post-script | runs | what it prints |
|---|---|---|---|---|
| tuning | benches/tuning.sp | `hopline.tuning_bench` | one a corner | f_min_ghz, f_max_ghz, f_min_pump_ghz, f_max_pump_ghz, swing_min_mvpp, kvco_ratio, i_core_max_ma, cm_ratio_max, settle_max_pct; the deck prints i_vtune_max_na |
| cmkick | benches/cmkick.sp | `hopline.cmkick_bench` | at Vtune 0.1, 0.6 and 1.1 V at each corner | t_decay_ns, and the operating point's vx_op_v |

The tuning bench starts from `.ic` with 40 mV across XP and XN about 0.5 V, holds Vtune 0.1 V for
100 ns and steps through the 0.05 V grid to 1.1 V, 30 ns a point with 1 ns ramps, 700 ns in all. The
post-script reads the last 20 ns of each point with hopline.trace: f0 from the upward crossings,
the swing as the smaller of XP - XN and OUTP - OUTN, the mean VDDC current, the common-mode ratio and
the settling, the change of the swing across the window from a line through each whole cycle's
swing. A point that does not oscillate, or whose swing moves 1% or more across its window, fails the
bench, which then prints each band row's figure past its limit (1000 GHz for a lowest frequency, 0
for a highest, 0 mVpp, a KVCO ratio of 1000). VTUNE's current comes from a DC sweep over the same grid
after the transient, since in the transient's windows the pairs' source nodes are still settling and
their displacement current reads up to 146 nA at tt.

The common-mode bench reads the enabled operating point, puts both XP and XN 5 mV over their level
with `.ic`, and runs 80 ns. The core is an oscillator, so its differential mode grows out of the
solver's rounding some tens of ns later and rings the common mode at 2 f0; the post-script reads the
trace only up to where the differential reaches 10 mV. The figure is the last time the common mode
stands 0.5 mV or more off its operating point, or 1000 if that is still so in the read part's last
tenth.

Run: `signoff run signoff/vco.toml --only spec` on the tree of the commit that adds this section, 8
cores, 6 min 19 s.

| corner | frequency over the points (GHz) | least swing (mVpp) | points settling by 1% or more | points with no oscillation | core current (mA) | cm_ratio | t_decay_ns at Vtune 0.1 / 0.6 / 1.1 V |
|---|---|---|---|---|---|---|---|
| tt | 1.363 to 1.808 | 85 | 7, 0.1 to 0.65 V | | 1.91 | 0.0002 | 45.0 / 45.0 / 45.1 |
| tt_cold | 1.379 to 1.831 | 79 | 7, 0.1 to 0.65 V | | 1.67 | 0.031 | 48.6 / 48.6 / 48.4 |
| tt_hot | 1.305 to 1.729 | 114 | 6, 0.15 to 0.65 V | | 2.31 | 0.0003 | 40.4 / 40.9 / 41.1 |
| ss_cold | 1.516 to 1.712 | 30 | 3, 0.6 to 1.0 V | 0.1 to 0.55 V | 1.36 | 1000 | 57.0 / 56.5 / 55.7 |
| ss_hot | 1.237 to 1.603 | 9 | 6, 0.25 to 0.65 V | 0.1 to 0.2 V | 1.97 | 1000 | 46.5 / 46.7 / 46.5 |
| ff_cold | 1.472 to 1.980 | 131 | 1, 0.65 V | | 2.04 | 0.0001 | 40.9 / 1000 / 1000 |
| ff_hot | 1.404 to 1.887 | 169 | 1, 0.6 V | | 2.72 | 0.045 | 34.7 / 1000 / 35.8 |
| ss_cold_bcs | 1.624 to 2.008 | 89 | 4, 0.4 to 1.0 V | 0.1 to 0.35 V | 1.76 | 1000 | 45.0 / 44.1 / 42.8 |
| ss_hot_bcs | 1.420 to 1.875 | 72 | 10, 0.1 to 0.9 V | | 2.48 | 0.0004 | 37.9 / 37.4 / 36.5 |
| ff_cold_wcs | 1.273 to 1.698 | 107 | 2, 0.1 and 0.65 V | | 1.61 | 0.0003 | 50.2 / 1000 / 1000 |
| ff_hot_wcs | 1.215 to 1.629 | 136 | 2, 0.6 and 0.65 V | | 2.18 | 0.0003 | 41.5 / 42.5 / 43.2 |
| sf_cold | 1.393 to 1.861 | 73 | 7, 0.1 to 0.4 V | | 1.69 | 0.0002 | 49.4 / 49.1 / 48.6 |
| sf_hot | 1.314 to 1.755 | 118 | 6, 0.15 to 0.65 V | | 2.39 | 0.0001 | 41.1 / 41.3 / 41.2 |
| fs_cold | 1.362 to 1.806 | 87 | 7, 0.1 to 0.65 V | | 1.65 | 0.0003 | 47.5 / 47.7 / 1000 |
| fs_hot | 1.293 to 1.703 | 116 | 6, 0.15 to 0.65 V | | 2.23 | 0.0003 | 39.5 / 40.2 / 40.6 |

The frequencies and swings are read where the points oscillate, settled or not; sign-off sees the
failed bench's figures. No corner passes the tuning bench: at the bottom of the map the core's excess
gain is small, so its swing still grows by 1.5 to 2.5% across each 20 ns window, and the points past
0.6 V, where the ladder hands over from the PMOS pairs to the NMOS ones, settle slowly too. ss_cold,
ss_cold_bcs and ss_hot do not oscillate at the bottom of the map, where the real map runs low ("The
real map against the ideal one"). The rows core_current_ma and vtune_current_na are met on the
schematic at every corner. cm_decay_ns is missed everywhere: the common mode takes 34.7 to 57.0 ns to
fall tenfold, and where the differential mode grows first the bench cannot tell and prints 1000.

`hopline bench tuning --corner tt` and `hopline bench cmkick --corner tt --param vtune=0.6` run the
same decks and post-scripts outside sign-off, with hopline's own header and cells. Their figures
equal sign-off's at tt to the printed digits (i_core_max_ma 1.90849, cm_ratio_max 0.000167688,
i_vtune_max_na 0.129477, the failed band figures, and vx_op_v 0.31922 V with t_decay_ns 45.0467). The
common-mode decay agrees with `hopline modes` at tt and the block's VCTRL at Vtune 0.6 V (0.5846 V),
whose bound on the envelope gives 57.9 ns against the bench's 45.0 ns.
