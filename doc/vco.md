# The VCO

The top cell `vco` holds the core and its buffers ("The differential core and its buffers"), the bias
cell and the tuning amplifier. It makes its own bias currents and its own VCTRL from VTUNE, so the
benches that the sizing loop ran with ideal sources can now run on the block as delivered. All three
new cells are generated from sizes/vco.toml by `make cells` and committed in cells/. Of the block, only
the core has a layout ("The layouts and their own checks").

sizes/vco.toml holds the block as delivered, the fourth attempt's best ("The block of the fourth
attempt"), and the committed cells are its: the reference on the pin RBIAS, PMOS followers, the
cross-coupled pair and M2 in the isolbox. Two earlier designs keep their own sizes files. Trial 722,
sizes/vco_trial722.toml, has the bias reference on an rppd, NMOS followers and no pair; the window
attempts' best, sizes/vco_window_map_refined.toml ("The sizing loop", section "The window attempts"),
is the fourth attempt's design before its last resize. `hopline netlist --sizes FILE` writes either
block into build/cells/. The sections below describe trial 722's design first and then what the pin
design changes.

| port | direction | what it is |
|---|---|---|
| VDDC | supply | the core's 1.2 V |
| VDD | supply | 1.2 V for the buffers, the bias and the tuning amplifier |
| VSS | ground | |
| EN | input | high runs the block; low turns every bias branch off |
| VTUNE | input | tuning voltage, 0.1 to 1.1 V, on MOS gates only |
| RBIAS | pin | the outside reference resistor to VSS, 5.2 kOhm within 1%; a 5% part misses the swing at ss_cold_bcs. The capacitance beside it is to stay at or under 10 pF, the case that the rows bias_pin_ripple_ua and bias_pin_swing_mvpp judge. With 15 pF the bias still settles, but the block fails the start-up row at the cold corners ("A capacitance on RBIAS"). Left open with the rppd reference. |
| OUTP, OUTN | output | the buffers' outputs, 200 fF each in the benches |

| instance | cell | nets |
|---|---|---|
| XCORE | vco_core | XP XN VCTRL, VVAR at VSS (no varactor), IBP, VDDC |
| XBUF | vco_buf | XP XN OUTP OUTN, VBB at VDD for the NMOS followers, ITAIL |
| XBIAS | bias | EN RBIAS IBP ITAIL NBT, and NPR with a pair |
| XTUNE | tune_amp | VTUNE VCTRL EN NBT, and NPR with a pair |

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

## The bias on the pin reference

With the reference on the pin, the bias cell has one constant-gm loop: a diode A of M1's length and
finger, 3.72 um / 0.6 um, and B 24 times wider, whose source is RBIAS, fed by the same PMOS mirror,
start-up and enable as each rppd loop. Its current is 33.6 uA at tt and runs from 25.4 uA (ss_cold) to
48.0 uA (ff_hot) with 5.2 kOhm on RBIAS. Every copy hangs on its PMOS mirror.

| output | path | width of the copy |
|---|---|---|
| NBT, the tuning amplifier's unit current | PMOS copy into the NMOS diode of 40 um / 4 um | 5.7 um / 1 um |
| IBP, the loads' reference | PMOS copy, NMOS diode, NMOS sink out of the core's diode | sink 4.19 um / 1 um |
| ITAIL, the followers' tails | NMOS sink on the same diode, out of the buffers' PMOS diode | 14.8 um / 1 um |
| NPR, the pair's gate voltage | PMOS copy into M1's replica, 3.72 um / 0.6 um | 3.2 um / 1 um |

With PMOS followers the buffers' tail diode at ITAIL is a PMOS from VDD, so the bias draws the tails'
reference out of it through an NMOS sink; with NMOS followers it sources into it as before.

Two loops with their B on one pin share its voltage, and they fight for it. Scratch runs of 147 such
pairs of loops (widths of both loops' devices and k of 2 to 24, M2's length for one and M1's for the
other), each at the eleven corners that differ at DC, found none whose two currents both followed
the ideal ones within a spread of 2.9 over the corners; in many, one loop fell to about 0.2 uA while
the other carried 25 to 45 uA. So one loop feeds both M1's and M2's currents, and they follow the
corners less well than two loops on two resistors would: at a fixed reference M2, 0.17 um long, needs 1.5 times its cold current hot
for its gm, M1 2.1 times, and a loop of either length gives about 1.8 times. A scan of single loops
of 0.17 to 1 um (scratch runs) gave the least spread of the ideal currents over the loop's at M1's
length, 1.24 for M2's current at the map's low end and 1.31 for the load's. The copies' widths were
set to the geometric mean of the ideal current over the copy's at those eleven corners, so each
current runs off the ideal by about as much above as below.

### A capacitance on RBIAS

The resistor on RBIAS is the board's, and it reaches B's source through the pad, the package and the
trace, each with its capacitance. The loop is positive feedback whose gain stays under one only
because the resistor degenerates B. A capacitance beside the resistor shorts it above 1 / (2 pi R C),
12 MHz at 2.5 pF, and there the loop's gain tends to B's gm over A's, well over one. Without
compensation the loop then relaxes, and every copy carries the cycle into the core.

XMCR, an NMOS capacitor of 60 um / 10 um in six fingers (600 um2) from NGR to VSS, puts the loop's
dominant pole on A's diode, so that the gain falls under one before the capacitance on the pin lifts
it. It is about 7 pF: a scratch AC run of the kit's NMOS as a capacitor at tt reads 1.14 to 1.18 pF
per 100 um2 with 0.5 to 0.6 V on its gate. It carries no DC current, so every bias current is as
before.

Two benches judge the loop with 10 pF on RBIAS beside 5.2 kOhm. benches/bias_pin.sp runs the bias
cell alone, with the core's and the buffers' diodes as loads, from a 1 ns ramp of the supply and EN to
6 us, and prints the peak-to-peak of the current out of RBIAS from 5.4 to 5.9 us (row
bias_pin_ripple_ua, at most 0.1 uA, every corner). It integrates with gear, since trapezoidal
integration rings from step to step in the 10 pF current by about 0.04 uA. benches/bias_pin_vco.sp
starts the whole block from EN with 20 uA for 1 ns into XP, and hopline.pin_bench reads the least
swing over 5 ns windows from 200 to 600 ns after EN, with the frequency's spread over the same windows
(row bias_pin_swing_mvpp, at least 300 mVpp, at tt and Vtune 0.1, 0.6 and 1.1 V).

The bias bench at each corner with other capacitances, in scratch runs through hopline's deck builder
with the loop current's trace written out and read by a scratch script:

| capacitance on RBIAS | ripple from 5.4 to 5.9 us | loop current within 1% of its end value after |
|---|---|---|
| none (1 fF) | under 0.001 uA at every corner | 133 ns (ff_cold) to 215 ns (ss_hot) |
| 2.5 pF | under 0.001 uA | at most 155 ns (ss_hot) |
| 5 pF | under 0.001 uA | at most 110 ns (ss_hot) |
| 10 pF | under 0.001 uA | at most 250 ns (ss_cold) |
| 15 pF | under 0.001 uA | at most 881 ns (sf_cold) |
| 18 pF | 0.094 uA at sf_cold, still ringing | 3978 ns (sf_cold) |
| 20 pF | 77 uA at sf_cold, a limit cycle at 9 corners | never |

Sign-off's run ("Sign-off on the schematic") reads no ripple with 10 pF at any corner, and on the
block at tt the least swing from 200 to 600 ns after EN is 416, 591 and 512 mVpp at Vtune 0.1, 0.6
and 1.1 V, while the frequency still moves by 18 to 27 MHz over those windows as the loop settles.

So the bias is shown to settle at every corner with up to 15 pF on RBIAS. Without XMCR the loop
current settles within 1% in 11 to 23 ns with nothing on the pin, and the compensation costs that
speed.

The slower loop moves the block's start. The table below gives the start from EN with 1 fF on
RBIAS, at each corner and Vtune 0.1, 0.6 and 1.1 V, with and without XMCR (90 scratch runs of
benches/bias_pin_vco.sp through hopline's deck builder), read by a scratch script as the time from EN
until the differential envelope stays above 90% of its mean over the run's last 50 ns. The start-up
bench itself is not built.

| corner | start without XMCR (ns), Vtune 0.1 / 0.6 / 1.1 V | start with XMCR (ns) |
|---|---|---|
| tt | 77 / 67 / 42 | 100 / 78 / 46 |
| tt_cold | 78 / 72 / 46 | 60 / 57 / 22 |
| tt_hot | 77 / 60 / 38 | 130 / 94 / 59 |
| ss_cold | 84 / 77 / 48 | 63 / 56 / 26 |
| ss_hot | 82 / 63 / 41 | 135 / 86 / 36 |
| ff_cold | 73 / 66 / 41 | 54 / 50 / 20 |
| ff_hot | 71 / 55 / 34 | 124 / 95 / 67 |
| ss_cold_bcs | 85 / 76 / 49 | 66 / 60 / 26 |
| ss_hot_bcs | 82 / 63 / 41 | 138 / 92 / 36 |
| ff_cold_wcs | 72 / 66 / 41 | 52 / 48 / 20 |
| ff_hot_wcs | 71 / 55 / 34 | 121 / 91 / 60 |
| sf_cold | 80 / 73 / 45 | 55 / 53 / 23 |
| sf_hot | 77 / 60 / 38 | 128 / 85 / 32 |
| fs_cold | 76 / 71 / 45 | 62 / 59 / 23 |
| fs_hot | 75 / 59 / 38 | 131 / 100 / 74 |

Every point starts within 138 ns (ss_hot_bcs, Vtune 0.1 V), under the start-up row's 200 ns; the hot
corners start later than before and the cold ones earlier. In the same runs the least swing from 200
to 600 ns after EN falls by at most 6.8 mVpp (ss_hot_bcs, Vtune 0.1 V), where the loop current still
settles, and is 306.5 mVpp at ss_cold_bcs, Vtune 0.1 V, against 307.4 without XMCR.

The block follows the bias's slow settling, so the pin is held to 10 pF, not 15. No run here put the
block itself beside 15 pF. Runs filed with the change that holds it there (the block from EN, 800
ns, a 2 uA rms noise current between XP and XN as the only start, Vtune 0.1 V, the start read as in
the table above but against the last 100 ns) read starts of 326 to 333 ns at sf_cold, ss_cold and
ss_cold_bcs and 204 ns at ss_hot_bcs with 15 pF, against the start-up row's 200 ns, and with 10 pF
45 to 140 ns at every corner.

## The pair's share

The cross-coupled pair's current flows through M2 beside the tuning source's, and it follows VGS1, not
Vtune. M1's replica in the bias, one finger of M1 fed at the loads' current density, sets NPR at VGS1.
In the tuning amplifier one pair device at one tuning-source finger's share of the pair, 2.33 um / 0.52
um (the pair's 30.33 um times 2.39 / 31.07), has its gate on NPR and its drain on VCTRL, so it takes a
copy of the pair's current out of the replica's. The copy is taken after the ladder's sum, so the
Vtune ratio does not scale it (design review S14a).

At the map's low end (an operating point at Vtune 0.3 V, scratch runs) the copy carries 0.88 (ff_cold)
to 1.06 (ss_hot) of the pair's current over the tuning source's finger count, and at Vtune 0.6 V 0.98
to 1.18. It sits at VDS = VCTRL, 0.45 to 0.69 V, where the pair sits at V(X), 0.29 to 0.40 V. The
tuning source keeps 69 to 72% of M2's current at the low end at every corner, against 63 to 74% in the
loop's map, so the copy starves it nowhere; the map bench reads the same as the replica's share of the
sum, 0.664 to 0.715 at its least (the table below). tests/test_vco_map_hand.py holds the copy at tt
to the pair's current over the finger count within 10% and the tuning source's share over 0.6.

The ladder's base and counts were fitted to the currents that the replica and the copy must carry at
the loop's VCTRL for each point of the grid (a sweep of the two devices alone at each corner), the
geometric mean over the corners, and then once more against the block's map. The pairs turn over
about 0.1 V of VTUNE, so the first pair is partly on at 0.3 V and the last partly off at 0.9 V, and
the fit trades the map's held ends (0.1 and 1.1 V) against its corners (0.3 and 0.9 V). The counts are
17, 13, 14, 14, 15, 18, 19, 18, 20, 23, 24 and 26.

## The real map against the ideal one

`make vco-map` (`hopline map`, build/vco_map/) runs benches/vco_map.sp, a DC sweep of VTUNE over
0.1 to 1.1 V in 0.05 V steps on the top cell, at each corner, and the sizing loop's sweeps for the
ideal map of the same sizes. It reads VCTRL, the load current that the bias sets (its sink at IBP
times the core's mirror ratio), the buffers' tail current, the current into VTUNE and, with a pair,
the copy of the pair's current. For each point it finds the Vtune at which the ideal map gives the
real VCTRL, and the frequency that `hopline modes` predicts from each map. A corner passes when the
real VCTRL stands for a Vtune within one step of the grid, 0.05 V, of the ideal and the load current
is within one step of the loop's sweep of it, 10 uA, at every point, and the pair's copy leaves the
replica at least half of their sum. The load device's own current is not compared: at the top of the
map it leaves saturation at the cold corners, in the ideal benches as on the block.

The table below is trial 722's, with the loop's map on M2's own gm (the same map as before, since
trial 722 has no pair) and the load read at the bias's sink. "The pin design's map" below gives the
other design's. Run: `make vco-map` on the tree of the commit that adds "The bias on the pin
reference", 8 workers.

| corner | Vtune error (V), at Vtune | VCTRL error (mV) | load current error (uA) | ideal load current (mA) | tail current (mA) | largest VTUNE current (nA) | frequency error (MHz), at Vtune | verdict |
|---|---|---|---|---|---|---|---|---|
| tt | -0.038, 0.90 | +7.6 | -0.1 | 0.183 | 2.04 | 0.14 | +38, 0.30 | pass |
| tt_cold | -0.035, 0.90 | -5.4 | +3.4 | 0.136 | 1.62 | 0.07 | +36, 0.30 | pass |
| tt_hot | -0.050, 0.90 | +13.6 | -9.3 | 0.269 | 2.79 | 0.25 | +45, 0.30 | fail |
| ss_cold | -0.048, 0.90 | -6.9 | -11.4 | 0.122 | 1.34 | 0.02 | -57, 0.90 | fail |
| ss_hot | -0.058, 0.90 | -12.3 | -25.5 | 0.240 | 2.35 | 0.07 | -62, 0.90 | fail |
| ff_cold | +0.044, 1.10 | +9.4 | +23.2 | 0.154 | 1.96 | 0.24 | +96, 0.30 | fail |
| ff_hot | +0.057, 0.30 | +18.8 | +11.2 | 0.306 | 3.33 | 0.89 | +91, 0.30 | fail |
| ss_cold_bcs | -0.068, 0.90 | -11.0 | -21.9 | 0.166 | 1.74 | 0.02 | -83, 0.90 | fail |
| ss_hot_bcs | -0.099, 0.90 | -23.0 | -51.0 | 0.330 | 3.05 | 0.07 | -94, 0.90 | fail |
| ff_cold_wcs | +0.074, 1.10 | +11.1 | +24.3 | 0.113 | 1.53 | 0.23 | +115, 0.30 | fail |
| ff_hot_wcs | +0.068, 0.30 | +19.2 | +23.0 | 0.223 | 2.59 | 0.83 | +110, 0.30 | fail |
| sf_cold | +0.027, 0.30 | +7.0 | +0.5 | 0.138 | 1.60 | 0.11 | +38, 0.30 | pass |
| sf_hot | +0.049, 0.30 | +15.4 | -12.5 | 0.272 | 2.78 | 0.38 | +49, 0.30 | fail |
| fs_cold | -0.037, 0.90 | -5.7 | +6.8 | 0.135 | 1.63 | 0.09 | +41, 0.30 | pass |
| fs_hot | -0.059, 0.90 | -13.2 | -5.7 | 0.266 | 2.80 | 0.26 | +46, 0.30 | fail |

Each error is the worst over the 21 points, real minus ideal. Four corners keep within the grid. The
worst frequency error is +115 MHz at ff_hot_wcs, about three steps of the grid, and the worst VCTRL
error 0.099 V of Vtune at ss_hot_bcs. tests/test_vco_map_grid.py holds each corner to the grid; the
eleven that fail are strict misses (tests/misses.md).

Three causes show in the figures.
- The loops follow the resistor corner less than the ideal map does. The ideal currents go as about
  R^-1.6 (ss_hot against ss_hot_bcs), the loops' as about R^-1.25, so at bcs the currents run low
  (load current -13% at ss_cold_bcs, -15% at ss_hot_bcs) and at wcs high (+21% at ff_cold_wcs).
- The replica sits at VDS = VCTRL, the core's tuning sources at VDS = V(X), so the same current needs
  a different gate voltage in each. The ladder's counts were taken from the current steps, and VCTRL
  runs low at the top of the map at the slow corners.
- Each pair turns over about 0.1 V of VTUNE, more at the hot corners, so the map's corners at 0.3 and
  0.9 V are rounded: VCTRL is high at 0.3 V at the hot fast corners and low at 0.9 V.

The largest current into VTUNE is 0.89 nA, at ff_hot, the gate leakage of the 24 input devices,
against the own row vtune_current_na's 10 nA. The row stays on the pending list until sign-off's
tuning bench measures it on the block and its layout.

### The pin design's map

`make vco-map` on the tree of the commit that adds this table's last column, 8 workers, on
sizes/vco_window_map_refined.toml. The replica's share is the least over the points of the replica's
current over the sum of it and the pair's copy; beside it, the tuning source's share of M2's current
at the low end of the loop's map.

| corner | Vtune error (V), at Vtune | VCTRL error (mV) | load current error (uA) | ideal load current (mA) | tail current (mA) | largest VTUNE current (nA) | frequency error (MHz), at Vtune | replica's share | tuning source's share in the loop's map | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.052, 1.10 | -17.7 | -1.5 | 0.223 | 1.95 | 0.23 | -61, 0.10 | 0.688 | 0.698 | fail |
| tt_cold | -0.062, 0.10 | -23.2 | +11.4 | 0.166 | 1.57 | 0.12 | -61, 0.10 | 0.710 | 0.744 | fail |
| tt_hot | +0.036, 0.30 | +20.7 | -35.3 | 0.336 | 2.62 | 0.42 | -69, 0.10 | 0.666 | 0.637 | fail |
| ss_cold | -0.063, 0.10 | -22.8 | -8.1 | 0.174 | 1.44 | 0.04 | -105, 0.10 | 0.712 | 0.735 | fail |
| ss_hot | -0.035, 0.90 | +17.5 | -65.0 | 0.352 | 2.43 | 0.13 | -106, 0.10 | 0.666 | 0.632 | fail |
| ff_cold | +0.067, 1.10 | -18.2 | +30.5 | 0.158 | 1.69 | 0.35 | +135, 1.10 | 0.709 | 0.742 | fail |
| ff_hot | +0.056, 0.70 | +27.0 | -6.9 | 0.321 | 2.80 | 1.38 | +60, 0.30 | 0.668 | 0.635 | fail |
| ss_cold_bcs | -0.063, 0.10 | -22.8 | -8.1 | 0.174 | 1.44 | 0.04 | -115, 0.10 | 0.712 | 0.735 | fail |
| ss_hot_bcs | -0.033, 0.90 | +17.8 | -65.0 | 0.352 | 2.43 | 0.13 | -116, 0.10 | 0.666 | 0.632 | fail |
| ff_cold_wcs | +0.067, 1.10 | -18.2 | +30.5 | 0.158 | 1.69 | 0.35 | +124, 1.10 | 0.709 | 0.742 | fail |
| ff_hot_wcs | +0.055, 0.70 | +26.8 | -6.9 | 0.321 | 2.80 | 1.37 | +55, 0.30 | 0.668 | 0.635 | fail |
| sf_cold | -0.056, 0.10 | -20.5 | +9.9 | 0.168 | 1.58 | 0.13 | -56, 0.10 | 0.715 | 0.740 | fail |
| sf_hot | +0.046, 1.10 | +22.4 | -37.6 | 0.341 | 2.67 | 0.46 | -66, 0.10 | 0.669 | 0.634 | fail |
| fs_cold | -0.063, 0.10 | -23.2 | +13.1 | 0.164 | 1.55 | 0.19 | -57, 0.10 | 0.705 | 0.743 | fail |
| fs_hot | -0.044, 0.90 | +20.6 | -32.9 | 0.331 | 2.56 | 0.59 | -76, 0.90 | 0.664 | 0.636 | fail |

No corner keeps within the grid. The Vtune error stays within 0.067 V (ff_cold at 1.10 V), the load
current within -65.0 uA (ss_hot, -18%) and +30.5 uA (ff_cold, +19%), and the predicted frequency within
-116 MHz (ss_hot_bcs at 0.10 V) and +135 MHz (ff_cold at 1.10 V). The causes:
- One loop feeds M1 and M2, whose currents follow temperature differently ("The bias on the pin
  reference"): the load runs 2 to 18% low at the hot corners and from 5% low to 19% high at the cold
  ones.
- The ladder's rounded ends: VCTRL is low at Vtune 0.1 V at the cold corners (-0.056 to -0.063 V) and
  high at 1.1 V (+0.046 to +0.067 V), where the ideal map is held flat.
The pin takes the resistor's corner out, so the bcs and wcs corners read as their plain corners at DC.
tests/test_vco_map_grid.py holds each corner to the grid; all fifteen are strict misses (tests/misses.md).

## Checks of the figures

tests/test_vco_map_hand.py runs the bench at tt and checks its figures against a hand calculation:
the load current at Vtune 0.1 V against the load loop's current times the copy, the sink and the
core's mirror ratios (within 5%), and the tail current against the loop's current times the tail
copy and the buffers' mirror ratio (within 6%). With EN low the block draws 0.17 uA from VDD and 0.05
uA from VDDC at tt (the same test holds it under 1 uA), against 4.4 mA and 1.2 mA with EN high. After
EN rises, VCTRL reaches 95% of its value in 84 ns at tt (the same test file's transient). A probe of
the same transient at five more corners, not committed, gave 83 to 103 ns; this time counts against the
start-up row's 200 ns once the start-up bench runs on the block.

On the pin design the same file checks at tt, Vtune 0.3 V, that the pair's copy carries the pair's
current times the replica's width over the tuning source's (8.67 uA against the hand calculation's 8.91 uA, -2.7%,
held within 10%), that the tuning source and the replica each keep over 0.6 of their sums with the
pair and its copy (0.699 and 0.737), and that the tails' sink carries the loop's current times the
copy's and the sink's ratios (62.59 uA against 62.21 uA, held within 6%). With EN low the block draws
0.49 uA from VDD and 0.08 uA from VDDC, against 4.33 mA and 2.40 mA with EN high, and after EN rises
VCTRL reaches 95% of 0.630 V, the DC map's value at Vtune 0.6 V, in 72 ns.

The same checks run on sizes/vco.toml, the block as delivered: the pair's copy 8.64 uA against 8.78 uA
(-1.7%), the shares 0.719 and 0.753, the tails' sink 62.59 uA against 62.21 uA, 0.50 uA from VDD and
0.08 uA from VDDC with EN low against 4.35 mA and 2.52 mA with EN high, and VCTRL at 95% of 0.641 V in
74 ns. The load current at Vtune 0.1 V reads 0.218 mA against the hand calculation's 0.200 mA, 8.7%
over, outside the 5% that trial 722 keeps; the test stays in as a listed miss (tests/misses.md).

## The pin design's block on the tuning bench

The window attempts' best runs as a whole block, with its own bias and tuning amplifier, through
sign-off's tuning deck and post-script outside sign-off: `make window-runs` (its `hopline bench tuning`
step at each corner) on the tree of the commit that adds "The bias on the pin reference", seven runs at
a time. A star marks a figure past its row's limit. The band is over Vtune 0.1 to 1.1 V, the pump band
over 0.3 to 0.9 V, and settling is the largest change of the swing across a point's window.

| corner | band (GHz) | pump band (GHz) | least swing (mVpp) | most core current (mA) | KVCO ratio | cm_ratio | settling (%) | VTUNE current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.208 to 2.037 | 1.280 to 2.003 | 384 | 3.86 | 1.69 | 0.00018 | 0.54 | 0.23 |
| tt_cold | 1.203 to 2.004 | 1.258 to 1.966 | 323 | 3.27 | 1.99 | 0.00028 | 0.62 | 0.12 |
| tt_hot | 1.202 to 1.993 | 1.293 to 1.976 | 461 | 4.61 | 1.59 | 0.00037 | 0.18 | 0.42 |
| ss_cold | 1.166 to 1.961 | 1.219 to 1.921 | 309 | 3.12 | 1.72 | 0.0017 | 0.28 | 0.04 |
| ss_hot | 1.167 to 1.940 | 1.258 to 1.923 | 431 | 4.58 | 1.72 | 0.00039 | 0.44 | 0.13 |
| ff_cold | 1.256 to 2.099 | 1.314 to 2.059 | 329 | 3.39 | 1.93 | 0.0029 | 0.46 | 0.36 |
| ff_hot | 1.267 to 2.086 | 1.358 to 2.068 | 444 | 4.70 | 1.40 | 0.00056 | 0.18 | 1.38 |
| ss_cold_bcs | 1.266 to 2.127 | 1.323 to 2.085 | 282 * | 3.14 | 1.98 | 0.001 | 0.25 | 0.04 |
| ss_hot_bcs | 1.257 to 2.088 | 1.353 to 2.070 | 394 | 4.63 | 1.47 | 0.00032 | 0.43 | 0.13 |
| ff_cold_wcs | 1.157 to 1.928 | 1.212 to 1.891 * | 359 | 3.33 | 2.51 | 0.0013 | 0.52 | 0.36 |
| ff_hot_wcs | 1.178 to 1.935 | 1.264 to 1.917 | 471 | 4.61 | 3.20 * | 0.0011 | 0.19 | 1.37 |
| sf_cold | 1.220 to 2.047 | 1.276 to 2.003 | 321 | 3.35 | 1.97 | 0.00054 | 0.47 | 0.13 |
| sf_hot | 1.219 to 2.062 | 1.313 to 2.032 | 468 | 5.03 | 1.48 | 0.00067 | 0.29 | 0.46 |
| fs_cold | 1.189 to 1.973 | 1.244 to 1.941 | 323 | 3.17 | 1.73 | 0.00038 | 0.61 | 0.19 |
| fs_hot | 1.191 to 1.934 | 1.280 to 1.924 | 447 | 4.23 | 2.46 | 0.00082 | 0.20 | 0.59 |

Every point of every corner oscillates and settles within 0.62%. Twelve corners meet every row that
this bench measures, and three miss one each:
- ss_cold_bcs: 282 mVpp at Vtune 0.1 to 0.25 V, where the real map runs 0.063 V of Vtune under the
  loop's and the core carries less current; from 0.3 V up the swing is 302 to 407 mVpp.
- ff_cold_wcs: the pump band tops out at 1.891 GHz at Vtune 0.9 V, where the ladder's last pair is
  still turning on; the whole band reaches 1.928 GHz at 1.1 V.
- ff_hot_wcs: a KVCO ratio of 3.20, since the curve reaches 1.9 GHz at 0.85 to 0.90 V, where it
  flattens into the map's held top (1.23 GHz/V at 0.55 V against 0.40 GHz/V at 0.875 V).
Against the loop's map ("The sizing loop", section "The window's best on the hardware's map") the
block's band starts 0.011 (ff_hot) to 0.132 GHz (ss_cold_bcs) lower at every corner, since the
ladder's rounded low end takes the real map under the loop's at Vtune 0.1 V. Its top lies up to 0.074
GHz higher at the cold and fast corners (ff_cold) and up to 0.095 GHz lower at the slow hot ones
(ss_hot_bcs), where the one loop's currents run low. The figures are the
schematic's; the rows are judged on the extracted layout, which will lower every frequency.

## The block of the fourth attempt

sizes/vco.toml holds attempt 17's best ("The sizing loop", section "The fourth attempt on the
hardware's map"): the window attempts' design with k 32.428, ratio_top 2.777, k_load 15.857, a tank cap
of 8.03 um square and a 30.0 um pair. The bias and tuning amplifier of the pin design were fitted to
the old map, so they follow the new one by scaling, each against the ideal currents of the loop's
sweeps at the fifteen corners for both sizes files (a script outside the project on `hopline.tuning_map`):

| table | what it sets | scale, geometric mean over the corners | old | new |
|---|---|---|---|---|
| bias.load_sink, bias.pair_copy | the loads' current, and M1's replica at the loads' density | ideal load current, 1.0029 | 4.19 um, 3.2 um | 4.2 um, 3.21 um |
| bias.tune_copy | the ladder's base, the tuning source's finger at the map's low end | M2's current at Vtune 0.3 V, 1.0349 | 5.7 um | 5.9 um |
| tune_amp.ladder.counts | each tail past the base | M2's current at each point of 0.3 to 0.9 V, 1.0349 to 1.0904 | 17, 13, 14, 14, 15, 18, 19, 18, 20, 23, 24, 26 | 18, 13, 15, 15, 16, 19, 20, 19, 22, 24, 26, 28 |
| tune_amp.pair_replica | one pair device at one tuning-source finger's share | the pair's width times 2.39 / 31.07 | 2.33 um | 2.31 um |

The new counts hold the old hardware's sum at each point of the grid times the scale at that point,
rounded on the cumulative count, so the fit's corrections against the block's map carry over. The
scales differ little between corners: 1.0345 to 1.0351 at Vtune 0.3 V and 1.0873 to 1.0952 at 0.9 V.

`hopline map` on sizes/vco.toml as committed, with the two changes of "The swing at ss_cold_bcs" below
(2 workers beside a sign-off run, on the tree of the commit that adds that section):

| corner | Vtune error (V), at Vtune | VCTRL error (mV) | load current error (uA) | ideal load current (mA) | tail current (mA) | largest VTUNE current (nA) | frequency error (MHz), at Vtune | replica's share | tuning source's share in the loop's map | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.039, 1.10 | -14.4 | -1.5 | 0.224 | 1.95 | 0.24 | -51, 0.10 | 0.710 | 0.712 | pass |
| tt_cold | -0.052, 0.10 | -20.3 | +11.5 | 0.167 | 1.57 | 0.13 | -51, 0.10 | 0.731 | 0.756 | fail |
| tt_hot | +0.039, 0.30 | +23.3 | -35.5 | 0.337 | 2.62 | 0.45 | -65, 0.90 | 0.691 | 0.653 | fail |
| ss_cold | -0.052, 0.10 | -20.0 | -8.1 | 0.175 | 1.44 | 0.04 | -95, 0.10 | 0.734 | 0.748 | fail |
| ss_hot | -0.051, 0.90 | -20.3 | -65.3 | 0.353 | 2.43 | 0.14 | -96, 0.10 | 0.690 | 0.649 | fail |
| ff_cold | +0.060, 1.10 | -15.5 | +30.5 | 0.158 | 1.69 | 0.38 | +132, 1.10 | 0.729 | 0.754 | fail |
| ff_hot | +0.049, 0.30 | +29.4 | -7.0 | 0.322 | 2.80 | 1.45 | +67, 0.30 | 0.691 | 0.651 | pass |
| ss_cold_bcs | -0.052, 0.10 | -20.0 | -8.1 | 0.175 | 1.44 | 0.04 | -104, 0.10 | 0.734 | 0.748 | fail |
| ss_hot_bcs | -0.050, 0.90 | +20.4 | -65.3 | 0.353 | 2.43 | 0.14 | -105, 0.10 | 0.690 | 0.649 | fail |
| ff_cold_wcs | +0.060, 1.10 | -15.5 | +30.5 | 0.158 | 1.69 | 0.38 | +122, 1.10 | 0.729 | 0.754 | fail |
| ff_hot_wcs | +0.049, 0.30 | +29.2 | -7.0 | 0.322 | 2.80 | 1.45 | +61, 0.30 | 0.691 | 0.651 | pass |
| sf_cold | -0.046, 0.10 | -17.8 | +10.0 | 0.169 | 1.58 | 0.13 | -47, 0.10 | 0.736 | 0.753 | pass |
| sf_hot | +0.041, 0.30 | +24.8 | -37.8 | 0.342 | 2.67 | 0.47 | -57, 0.10 | 0.693 | 0.651 | fail |
| fs_cold | -0.052, 0.10 | -20.3 | +13.1 | 0.164 | 1.55 | 0.21 | -47, 0.10 | 0.727 | 0.755 | fail |
| fs_hot | -0.060, 0.90 | +23.2 | -33.1 | 0.332 | 2.56 | 0.64 | -88, 0.90 | 0.689 | 0.652 | fail |

The errors lie near those of the pin design's map. tt, ff_hot, ff_hot_wcs and
sf_cold keep within the grid, and the Vtune error reaches -0.052 V at Vtune 0.1 V (cold corners),
+0.060 V at 1.1 V (ff_cold) and -0.060 V at 0.9 V (fs_hot). The causes are the same two, the one
loop's temperature and the ladder's rounded ends. The eleven corners off the grid are strict misses of
tests/test_vco_map_grid.py (tests/misses.md). Before the two changes the refit kept three corners
within the grid (tt, ff_hot and ff_hot_wcs), with -0.062 V at Vtune 0.1 V at the cold corners.

### The swing at ss_cold_bcs

Sign-off's spec run on the refit (`signoff run signoff/vco.toml --only spec`, 8 cores, 8 min 35 s, on
the tree of the commit that puts the refit in sizes/vco.toml) met every row that it measures on the
schematic at all fifteen corners but the swing: 288.7 mVpp at ss_cold_bcs, at Vtune 0.1 to 0.2 V,
where the map is held at its low end. There XP - XN swings 341 mVpp and the buffers pass 0.846 of it
to OUTP - OUTN. `hopline bench tuning --corner ss_cold_bcs` on scratch copies of the sizes, one run of
about 3 min on one core each, tried the buffers and the map's low end:

| change | least swing (mVpp) | lowest frequency (GHz) |
|---|---|---|
| none | 288.7 | 1.287 |
| the buffers' tail sink 20 um, 1.35 times the tails' current | 285.7 | 1.290 |
| the tail sink 10 um, 0.68 times | 289.0 | 1.280 |
| the buffers' tail devices and their mirror at half width | 288.3 | 1.290 |
| followers 120 um, 24 fingers | 283.1 | 1.265 |
| followers 60 um, 12 fingers | 289.8 | 1.300 |
| coupling caps 28 um square | 297.6 | 1.287 |
| coupling caps 34 um square | 300.7 | 1.287 |
| coupling caps 28 um square, followers 60 um | 296.8 | 1.300 |
| the ladder's base 42 / 40 of NBT, first count 16 | 295.1 | 1.305 |
| the ladder's base 44 / 40, first count 14 | 301.2 | 1.323 |
| coupling caps 34 um square, the ladder's base 42 / 40, first count 16 | 307.4 | 1.305 |

The followers' current and size move the swing by 2% at most, so the buffers lose it mostly in the
divider of the 20 um coupling cap (about 0.6 pF) and the follower's gate, and a larger cap takes part
of it back. A higher base raises the core's current where the map is held flat, below the first tap,
and leaves the sum past the first tap as it was, since the first count falls by the same two units. It also brings the
held low end nearer the ideal map at the cold corners, where the refit ran 0.062 V of Vtune low; with
the base at 44 / 40 the high end of the first step runs over at ff_hot (+0.053 V at 0.3 V) and two
corners keep within the grid. sizes/vco.toml takes the last row: coupling caps of 34 um square and the
base at 42 / 40 with the first count 16. The cap costs 2 x 756 um2 more MIM, outside the core.

## Sign-off on the schematic

`signoff run` measures the tuning bench's rows and the own rows cm_decay_ns, bias_pin_ripple_ua and
bias_pin_swing_mvpp on the schematic (the items ROW/schematic) until the block's layout exists. The block and its parts are cells of the
sign-off configuration, the core with its layout and the rest with none yet. Sign-off supplies the kit's isolbox with its corner library, and
every deck sets X at 0.4 V with `.nodeset`, since the isolbox model also has an operating point with X
far below VSS.

| bench | deck | post-script | runs | what it prints |
|---|---|---|---|---|
| tuning | benches/tuning.sp | `hopline.tuning_bench` | one a corner | f_min_ghz, f_max_ghz, f_min_pump_ghz, f_max_pump_ghz, swing_min_mvpp, kvco_ratio, i_core_max_ma, cm_ratio_max, settle_max_pct; the deck prints i_vtune_max_na |
| cmtied | benches/cmtied.sp | `hopline.cmkick_bench --trace cmtied.dat` | at Vtune 0.1, 0.6 and 1.1 V at each corner | t_decay_ns, and the operating point's vx_op_v and vctrl_v |
| bias_pin | benches/bias_pin.sp | none | with 10 pF on RBIAS at each corner | ripple_ua, loop_current_ua |
| bias_pin_vco | benches/bias_pin_vco.sp | `hopline.pin_bench` | with 10 pF on RBIAS at Vtune 0.1, 0.6 and 1.1 V at tt | swing_min_mvpp, f_min_ghz, f_max_ghz, f_spread_mhz; the deck prints loop_current_ua |

The tuning bench starts from `.ic` with 40 mV across XP and XN about 0.5 V, holds Vtune 0.1 V for
100 ns and steps through the 0.05 V grid to 1.1 V, 30 ns a point with 1 ns ramps, 700 ns in all. The
post-script reads the last 20 ns of each point with hopline.trace: f0 from the upward crossings,
the swing as the smaller of XP - XN and OUTP - OUTN, the mean VDDC current, the common-mode ratio and
the settling, the change of the swing across the window from a line through each whole cycle's
swing. A point that does not oscillate, or whose swing moves 1% or more across its window, fails the
bench, which then prints each band row's figure past its limit (1000 GHz for a lowest frequency, 0
for a highest, 0 mVpp, a KVCO ratio of 1000). VTUNE's current comes from a DC sweep over the same grid
after the transient, since in the transient's windows the pairs' source nodes are still settling and
their displacement current reads up to 226 nA (ss_cold_bcs, Vtune 0.6 V).

The common-mode bench is the block's common-mode half circuit: a zero-volt source ties XP to XN by
their flattened names, so the differential mode cannot start. It reads the enabled operating point,
puts X 5 mV over its level with `.ic` and runs 80 ns. The figure is the last time the common mode
stands 0.5 mV or more off its operating point, or 1000 if that is still so in the trace's last tenth.
The same kick on the running block, benches/cmkick.sp with XP and XN free, cannot judge the row: the
differential mode grows out of the solver's rounding and reaches 10 mV 12 to 30 ns after the kick, so a
decay near the row's 30 ns could not be read. It stays in as a listed miss
(tests/test_cm_benches.py, tests/misses.md), and the running core's common mode is judged by cm_ratio
at every point of the tuning bench.

Run: `signoff run signoff/vco.toml --only spec` on the tree of the commit that adds "A capacitance
on RBIAS", 8 cores, 11 min 47 s. The band is over Vtune 0.1 to 1.1 V, the pump band over 0.3 to 0.9 V, and settling
is the largest change of the swing across a point's window.

| corner | band (GHz) | pump band (GHz) | least swing (mVpp) | most core current (mA) | KVCO ratio | cm_ratio | settling (%) | VTUNE current (nA) | t_decay_ns at Vtune 0.1 / 0.6 / 1.1 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.244 to 2.092 | 1.313 to 2.059 | 419 | 4.11 | 1.59 | 0.00057 | 0.30 | 0.24 | 8.8 / 8.8 / 10.8 |
| tt_cold | 1.239 to 2.063 | 1.291 to 2.022 | 352 | 3.51 | 1.95 | 0.00015 | 0.31 | 0.13 | 9.4 / 9.3 / 10.6 |
| tt_hot | 1.237 to 2.041 | 1.327 to 2.025 | 499 | 4.88 | 1.46 | 0.00028 | 0.25 | 0.45 | 9.9 / 9.7 / 9.6 |
| ss_cold | 1.203 to 2.024 | 1.253 to 1.981 | 336 | 3.35 | 1.72 | 0.00015 | 0.29 | 0.04 | 9.5 / 9.2 / 8.4 |
| ss_hot | 1.204 to 1.987 | 1.293 to 1.972 | 415 | 4.85 | 1.57 | 0.00015 | 0.55 | 0.14 | 12.7 / 8.0 / 9.5 |
| ff_cold | 1.291 to 2.157 | 1.346 to 2.116 | 360 | 3.64 | 2.07 | 0.00032 | 0.29 | 0.38 | 8.8 / 8.9 / 9.1 |
| ff_hot | 1.302 to 2.134 | 1.391 to 2.117 | 482 | 4.97 | 1.37 | 0.00033 | 0.17 | 1.45 | 10.1 / 9.1 / 9.1 |
| ss_cold_bcs | 1.305 to 2.191 | 1.359 to 2.146 | 307 | 3.37 | 2.18 | 0.00017 | 0.28 | 0.04 | 9.1 / 8.8 / 8.1 |
| ss_hot_bcs | 1.295 to 2.135 | 1.389 to 2.119 | 380 | 4.89 | 1.44 | 0.00033 | 0.55 | 0.14 | 11.8 / 7.7 / 9.1 |
| ff_cold_wcs | 1.190 to 1.985 | 1.242 to 1.946 | 390 | 3.57 | 1.67 | 0.0013 | 0.31 | 0.38 | 9.3 / 9.4 / 9.6 |
| ff_hot_wcs | 1.212 to 1.981 | 1.296 to 1.965 | 507 | 4.88 | 1.57 | 0.00017 | 0.17 | 1.44 | 10.8 / 9.7 / 9.7 |
| sf_cold | 1.256 to 2.108 | 1.309 to 2.062 | 350 | 3.60 | 1.93 | 0.0016 | 0.30 | 0.13 | 11.3 / 9.2 / 8.7 |
| sf_hot | 1.256 to 2.109 | 1.347 to 2.084 | 455 | 5.33 | 1.38 | 0.00022 | 0.39 | 0.47 | 8.7 / 8.1 / 10.3 |
| fs_cold | 1.224 to 2.028 | 1.276 to 1.996 | 353 | 3.39 | 1.97 | 0.00058 | 0.33 | 0.21 | 9.4 / 9.3 / 11.5 |
| fs_hot | 1.226 to 1.979 | 1.313 to 1.971 | 483 | 4.46 | 1.74 | 0.00044 | 0.18 | 0.64 | 8.1 / 9.8 / 9.8 |

Every point of every corner oscillates and settles within 0.55%, and every row that these benches
measure is met on the schematic at all fifteen corners:

| row | limit | worst on the schematic | corner | margin |
|---|---|---|---|---|
| band_low_ghz | at most 1.5 GHz | 1.305 GHz | ss_cold_bcs | 13.0% |
| band_high_ghz | at least 1.9 GHz | 1.979 GHz | fs_hot | 4.2% |
| band_pump_low_ghz | at most 1.5 GHz | 1.391 GHz | ff_hot | 7.2% |
| band_pump_high_ghz | at least 1.9 GHz | 1.946 GHz | ff_cold_wcs | 2.4% |
| swing_mvpp | at least 300 mVpp | 307 mVpp | ss_cold_bcs, Vtune 0.1 V | 2.5% |
| kvco_ratio | at most 3 | 2.18 | ss_cold_bcs | 27% |
| core_current_ma | at most 8 mA | 5.33 mA | sf_hot | 33% |
| vtune_current_na | at most 10 nA | 1.45 nA | ff_hot | 86% |
| cm_ratio | at most 0.1 | 0.0016 | sf_cold | 98% |
| cm_decay_ns | at most 30 ns | 12.7 ns | ss_hot, Vtune 0.1 V | 58% |
| bias_pin_ripple_ua | at most 0.1 uA with 10 pF on RBIAS | 0 uA (under the printed digits) | every corner | |
| bias_pin_swing_mvpp | at least 300 mVpp with 10 pF on RBIAS | 416 mVpp | tt, Vtune 0.1 V | 39% |

The rows are judged on the extracted layout, which will lower every frequency and the swing, so each
stays on the pending list for the layout alone. Against the margins that the refit after extraction
aims at (design review S14d), the band's edges hold more than 2% at every corner, the pump band's top
at ff_cold_wcs least with 2.4%, and the swing at ss_cold_bcs holds 2.5%, under its 10%.

`hopline bench tuning --corner tt` and `hopline bench cmtied --corner tt --param vtune=0.6` run the
same decks and post-scripts outside sign-off, with hopline's own header and cells. Their figures
equal sign-off's at tt to the printed digits (f_min_ghz 1.24412, f_max_ghz 2.09242, swing_min_mvpp
418.684, i_core_max_ma 4.11446, kvco_ratio 1.58561, cm_ratio_max 0.00057089, i_vtune_max_na
0.244433; vx_op_v 0.344103 V, vctrl_v 0.63851 V and t_decay_ns 8.82973), both run on the tree of the
commit that adds "A capacitance on RBIAS".

The gyrator holds M2's isolbox in its schematic now, and its layout (layout/gyrator.py) draws none
yet. `signoff run signoff/vco.toml --only drc,lvs,pex` (8 s, before the core's layout) passed its DRC
and stopped on the other two: LVS with "in the schematic, XISO uses isolbox, which is neither a
defined subcircuit nor a device of the kit", though the kit's diode library defines it, and
extraction with "Magic can't extract the isolbox of gyrator: name the project's own netlist as its
'extracted'". Both stand on the pending list as 'tool:' rows, and so do the core's, whose layout draws
the isolbox ("The layouts and their own checks").

### The common mode against the modes and the untied kick

`make cm-runs WORKERS=8` (4 min 21 s, on the tree of the commit that adds "A capacitance on RBIAS")
runs the tied
bench and the untied kick at Vtune 0.1, 0.6 and 1.1 V at every corner through `hopline bench`, and
`hopline modes` at the block's VCTRL at Vtune 0.6 V (0.591 to 0.691 V over the corners, read off the
tied bench) with no varactor. The tied figures equal sign-off's. The untied kick agrees with the tied
bench within 0.46% at 44 of the 45 points and prints 1000 at fs_cold, Vtune 1.1 V, where the
differential reaches 10 mV before the common mode has fallen tenfold; over the 45 points the
differential reaches 10 mV 10.5 (ff_cold, 1.1 V) to 30.4 ns (ss_hot_bcs, 1.1 V) after the kick, read
off the runs' traces by a scratch script.

| corner | tied, Vtune 0.6 V (ns) | `hopline modes` (ns) | modes against tied |
|---|---|---|---|
| tt | 8.8 | 9.1 | +3% |
| tt_cold | 9.3 | 8.8 | -5% |
| tt_hot | 9.7 | 9.5 | -2% |
| ss_cold | 9.2 | 6.8 | -26% |
| ss_hot | 8.0 | 9.1 | +14% |
| ff_cold | 8.9 | 9.8 | +10% |
| ff_hot | 9.1 | 9.3 | +2% |
| ss_cold_bcs | 8.8 | 6.2 | -29% |
| ss_hot_bcs | 7.7 | 8.6 | +12% |
| ff_cold_wcs | 9.4 | 13.0 | +38% |
| ff_hot_wcs | 9.7 | 9.9 | +2% |
| sf_cold | 9.2 | 7.9 | -14% |
| sf_hot | 8.1 | 9.4 | +16% |
| fs_cold | 9.3 | 9.7 | +5% |
| fs_hot | 9.8 | 9.5 | -3% |

The modes run the core on the sizing benches' ideal currents at the block's VCTRL, and take the
envelope as the sum of the modes' magnitudes, a bound (tests/misses.md). They agree within 5% at seven
corners and differ most at ff_cold_wcs (+38%), where the block's bias sets the load current 19% over
the ideal, and at ss_cold_bcs and ss_cold (-29% and -26%), where it is 5% under; how the rest splits
between the bias and the bound is not measured. Both stay well under the row's 30 ns at every corner.

### The band's bottom against the sizing loop

At ss_cold_bcs sign-off's band starts at 1.305 GHz. `hopline size --show sizes/vco.toml --corners
ss_cold_bcs` (one worker, 30 s), the sizing loop's transient stage on the same sizes with ideal
sources on the sizing benches' map, starts it at 1.425 GHz, 0.120 GHz higher. Most of the difference
is the ladder's rounded low end: the loop holds the map flat below Vtune 0.3 V at its 0.3 V value, and
the block's VCTRL at Vtune 0.1 V stands for a Vtune 0.052 V lower, which `hopline map` puts at -104 MHz
at that point ("The block of the fourth attempt"). The other 16 MHz is not apportioned; at this corner
the load current that the bias sets runs 8.1 uA (5%) under the ideal, and the buffers' tails carry
1.44 mA against the loop's 2 mA. The same cause takes the swing at the low end from the loop's 346 mVpp
to 307 mVpp. At the top the two agree within 1.3% (2.191 GHz against 2.218 GHz).
