# The sizing loop

`hopline size` sizes the core and its buffers over all fifteen corners of the specification. An
Optuna study (multivariate TPE, fixed seed, a journal file under build/size/ so that a stopped run
resumes) draws each trial from sizes/vco.space.toml. A cheap stage judges every corner from DC sweeps
and the modes' roots and prunes the trial on any fault. Only a trial that passes it at every corner
runs the transient stage, one transient a corner, which the score judges against the rows. Nelder-Mead
can refine the best scored trial, and `--write` puts the best into sizes/vco.toml. When no trial is
scored there is nothing to refine, and the command exits 1.

## The variables

| variable | range | what follows from it |
|---|---|---|
| M1 W, L, finger width | 20 to 150 um, 0.3 to 0.8 um, 1.5 to 5 um | M1's finger count |
| M2 W, L, finger width | 10 to 100 um, 0.13 to 0.5 um, 1.5 to 5 um | M2's finger count |
| M2's bulk | VSS, or X inside an isolbox | the isolbox's size, M2's finger width and fingers at L plus 0.5 um, with 1.5 um all round |
| Rf length | 3 to 30 um, 1 um wide | |
| load W, L, finger width | 15 to 120 um, 0.2 to 0.6 um, 2 to 6 um | the load mirror's diode, one load finger |
| load gm, k_load | 5 to 60 | each corner's load current |
| tuning source W, L, finger width | 5 to 60 um, 0.13 to 0.5 um, 2 to 6 um | |
| tank cap side | 3 to 30 um, square | |
| midpoint rppd length | 0.5 to 8 um, 4 um wide | |
| varactor | a PMOS on each X, or none | |
| varactor W, L, finger width | 10 to 160 um, 0.13 to 1 um, 1 to 5 um | the varactor's finger count |
| the varactors' well rppd length | 0.5 to 8 um, 4 um wide | |
| follower type | PMOS in its own n-well, or NMOS | the tail's and mirror's type; VBB 0 V for PMOS, 1.2 V for NMOS |
| follower W, L, finger width | 20 to 150 um, 0.13 to 0.3 um, 2 to 6 um | |
| tail W, finger width | 40 to 250 um, 2 to 6 um, L 0.5 um | the tail mirror's diode, one tail finger |
| tail current | 0.5 to 3 mA | |
| coupling cap side | 10 to 25 um, square | |
| tuning map, k and ratio_top | 4 to 40, 1.5 to 8 | each corner's VCTRL at each Vtune |
| VVAR at the map's low and high ends | 0.1 to 1.1 V each, either way round, 0.1 V inside the rails for the tuning amplifier's output | VVAR at each Vtune |
| reference | the rppd on chip, or a resistor on the pin RBIAS | R of the map at each corner |
| outside resistor | 4 to 6.5 kOhm | |

Widths and lengths are rounded to 10 nm, each finger's width too, and the map's figures to three
decimals before a trial is judged, so that the sizes written are the sizes judged. The first four
attempts' spaces differ as their table says ("The runs"), and attempts 7 to 9 run over the whole
table.

## The constant-gm map

The bias cell will hold gm against a reference resistor R, so the benches bias the core the same way
with ideal sources. At each corner M2's gm is ratio(Vtune) k / R and M1's is k_load / R. The ratio is
1 at Vtune 0.3 V and ratio_top at 0.9 V, linear between and held outside, so Vtune 0.1 and 1.1 V give
the currents of 0.3 and 0.9 V. A sweep of the load current finds the one that gives M1 its gm; a
sweep of VCTRL from 0.2 to 1.2 V in 5 mV steps then finds each Vtune's VCTRL, on the rising part of
M2's gm. A target that the sweep cannot reach fails the corner.

R is one of two references, a choice of the space.

| reference | R at a corner | where it sits |
|---|---|---|
| rppd | the reference rppd's resistance at that corner (1 um x 20 um, about 5.2 kOhm at tt) | on chip |
| pin | the outside resistor, the same at every corner | on the pin RBIAS, held in the benches by an ideal resistor that follows no corner |

With the rppd the map follows the resistor corner, which moves the frequency the same way as Rf and
the tank cap do. The outside resistor takes that part of the corners' spread away. In these benches
only k / R and k_load / R count, so the outside resistor's range is narrow; its value matters to the
bias cell.

VVAR, the varactors' drain, source and n-well, runs linearly from one level at Vtune 0.3 V to another
at 0.9 V and is held outside, as the ratio is. The two levels are variables and may fall or rise with
Vtune. The varactor's capacitance depends on its gate to well voltage alone, so each corner's VCTRL
sweep also sweeps a lone copy of one varactor from -1.2 to 1.2 V in 10 mV steps, and the modes read
it at each point's V(X) - VVAR.

## The cheap stage

Each corner gets the two sweeps (about 0.9 s together with the varactor's) and, at every point of the
map on sign-off's 0.05 V grid, Vtune 0.3 to 0.9 V, the operating point interpolated from the VCTRL
sweep and `hopline modes`' roots ("The oscillation modes of the core"), with the varactor's
capacitance on X. A corner fails on any of these.

- No growing differential pair, or more than one, at any point.
- A common-mode root that does not decay at any point. A large varactor at high current can grow a
  common mode between the map's ends while both ends are quiet.
- A common mode that decays, but takes longer than the own row cm_decay_ns allows (30 ns) to fall
  tenfold, at any point. The row is measured at Vtune 0.1, 0.6 and 1.1 V on the extracted netlist;
  the loop takes the whole grid.
- A device with VDS - VDSAT at or below zero (M1, M2, load, tuning source, follower, tail).
- The predicted frequency at the map's high end under the band's 1.9 GHz. The settled oscillation
  runs below the small-signal frequency, so such a corner cannot reach 1.9 GHz.
- The predicted frequency at the map's low end over 1.15 times 1.5 GHz, allowing for the settled
  oscillation's 3 to 13% below it.

A pruned trial reports its shortfall to the sampler, so that a near miss ranks above a wide one. At
each point the misses of the differential pair's damping and the common mode's growth (in 1/ns), of
the common mode's decay (by the row's 30 ns, at most 1) and of saturation (in 0.1 V) are added, and
the points' sums are averaged over the grid. The frequency's misses at the two ends are added to that,
each by its band edge. A map that M2 cannot reach counts 4 at that corner. The trial's shortfall is
the mean over the corners.

## The transient stage and the score

One transient a corner, benches/size_tran.sp, starts from `.ic` on XP and XN at the first point's
operating point with 40 mV differential, and steps VCTRL and VVAR through Vtune 0.1 V, 0.35 to 0.85 V
in 0.05 V steps, and 1.1 V, thirteen points: 100 ns at the first point, as design review R21 asks, and
30 ns at each later one, with 1 ns ramps. The map is held outside 0.3 to 0.9 V, so the points at 0.1
and 1.1 V stand for 0.3 and 0.9 V as well, and the curve has sign-off's 0.05 V grid over the whole map
(design review R5). The last 20 ns of each point go through hopline.trace for f0, the smaller of the
core's and the outputs' swing, the core current, the common-mode ratio and the change of the swing
across the window. The curve goes to hopline.band for each corner's band over both Vtune ranges and
its KVCO ratio.

Each row gives a margin, (limit - figure) / limit for a maximum and (figure - limit) / limit for a
minimum, times its weight in the space file (2 for swing_mvpp, the next row after the band, 1 for the
rest). The rows are band_pump_low_ghz, band_pump_high_ghz, band_low_ghz, band_high_ghz, swing_mvpp,
core_current_ma, kvco_ratio and cm_ratio, with the limits read from the rows. A point whose swing
moves by 1% or more across its window has not settled and fails the tuning bench, so the largest
such change gives one more margin, (1 - change) / 1 in percent. A row's margin is held at -1 or above,
since a KVCO ratio of 1000 would otherwise give -332 and rank below a corner that does not oscillate,
which gets -2. The score is the worst corner's least margin; a trial meets every row when it is 0 or
more.

A run that fails or prints no figure fails the trial (Optuna's FAIL), never a score.

## The runs

Attempts 1 to 6 sized the core before the reference on the pin and the varactor pair, over the
variables above less those two; "The band over corners" gives the attempts after them. Each attempt
is one study over all fifteen corners. The first four ran on earlier states of the loop,
and their journals were lost with build/ when the machine was restarted, so their figures are the
ones their progress lines printed. Attempts 5 and 6 and the comparison below ran on the tree of the
commit that adds this section, before the finger widths were put on the 10 nm grid, and attempts 5
and 6 before a row's margin was held at -1 (the comparison's baseline ran with it).

| attempt | space | seed | trials | past the cheap stage | best near miss |
|---|---|---|---|---|---|
| 1 | the load current a fixed variable, univariate TPE | 20261224 | 400 | 0 | trial 299, 11 faults: predicted f0 at the map's high end 1.69 to 1.80 GHz at the hot corners, 1.76 to 1.79 GHz at the low end of the cold ones, the common mode growing at ff_cold, the load out of saturation at ss_cold_bcs |
| 2 | the loads at constant gm (k_load) | 20261224 | 400 | 0 | trial 312, 8 faults, all of frequency: 1.51 to 1.90 GHz at the low end, 1.81 to 2.28 GHz at the high end, ratio_top 1.91 |
| 3 | multivariate TPE, the tank's side up to 30 um | 7 | 400, stopped there | 0 | trial 378, 15 faults: 1.64 to 1.87 GHz at the high end of most corners, no growing differential pair at the low end of ss_hot and ss_hot_bcs, the tuning source out of saturation at the top of ff_hot and ff_hot_wcs |
| 4 | M2's bulk a variable, sizes/vco.space.toml | 11 | about 490 of 800, cut off by the restart | 0 | all with the bulk at VSS, ratio_top 3.2 to 3.7, tank side 7 to 9 um, most faults a high end under 1.9 GHz |
| 5 | as 4, `hopline size --workers 8` | 11 | 800 | 0 | trial 722, shortfall 0.030, 8 faults |
| 6 | as 4 with M2 in an isolbox in every trial, `make size-isolbox` on 3 workers | 11 | 300 | 0 | trial 257, shortfall 0.125, 21 faults |

The shortfall is a pruned trial's mean normalised miss over the corners ("The cheap stage"). Attempt 5
took 20 min 21 s on 8 cores and attempt 6 16 min 18 s on 3. By the first fault that each trial
printed, attempt 5's 800 trials were pruned for a predicted frequency under 1.9 GHz at the map's
high end (398), no growing differential pair (240), a growing common-mode root (149), a gm target
that the VCTRL sweep could not reach (7) and a device out of saturation (6); attempt 6's 300 for the
same reasons, 187, 83, 21, 8 and 1. Attempt 5 sampled the isolbox in 5 trials only, which is why
attempt 6 holds it.

## The sizes

`hopline size --show N` runs both stages on a trial whatever the cheap stage says, and with
`--write` puts it into the sizes file. Trial 722 of attempt 5 has the least shortfall of the 800.
`hopline size --show 722 --write` wrote it into sizes/vco.toml with each finger on the 10 nm grid
(M1 77.94 um in 18 fingers against the trial's 77.92 um, M2 69.08 um in 22 against 69.03 um), since
the trial's fingers put the gyrator's PCell shapes off the 5 nm drawing grid (DRC rule 3.1).
Nelder-Mead has not run, since it starts from a scored trial and there is none. That run's cheap
stage finds the predicted frequency under 1.9 GHz at the map's high end at seven corners and the
tuning source at ff_hot_wcs on the edge of saturation. Through the transient stage the core oscillates at every
point of every corner, with these figures.

| corner | predicted f0 at Vtune 0.3 / 0.9 V (GHz) | f_min, f_max (GHz) | swing at Vtune 0.1 / 1.1 V (mVpp) | core current (mA) | KVCO ratio | common-mode ratio | least VDS - VDSAT (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.414 / 1.913 | 1.361, 1.806 | 84 / 248 | 1.90 | 1000 | 6.0e-4 | 0.109 (tuning source) |
| tt_cold | 1.427 / 1.932 | 1.379, 1.828 | 71 / 181 | 1.65 | 1000 | 2.5e-4 | 0.145 (tuning source) |
| tt_hot | 1.367 / 1.843 | 1.300, 1.739 | 116 / 338 | 2.36 | 1000 | 0.0077 | 0.050 (tuning source) |
| ss_cold | 1.316 / 1.785 | 1.305, 1.723 | 20 / 130 | 1.39 | 1000 | 2.3e-4 | 0.081 (load) |
| ss_hot | 1.259 / 1.697 | 1.224, 1.630 | 80 / 267 | 2.06 | 1000 | 4.6e-4 | 0.093 (load) |
| ff_cold | 1.554 / 2.101 | 1.456, 1.943 | 105 / 228 | 1.88 | 1.35 | 0.004 | 0.099 (tuning source) |
| ff_hot | 1.493 / 2.007 | 1.384, 1.871 | 147 / 369 | 2.66 | 1000 | 0.024 | 0.007 (tuning source) |
| ss_cold_bcs | 1.579 / 2.116 | 1.521, 2.051 | 84 / 129 | 1.86 | 1000 | 1.2e-4 | 0.032 (load) |
| ss_hot_bcs | 1.514 / 1.991 | 1.448, 1.963 | 116 / 126 | 2.80 | 1.52 | 4.2e-4 | 0.008 (load) |
| ff_cold_wcs | 1.290 / 1.754 | 1.257, 1.654 | 56 / 175 | 1.41 | 1000 | 2.6e-4 | 0.102 (tuning source) |
| ff_hot_wcs | 1.235 / 1.678 | 1.195, 1.587 | 88 / 296 | 1.98 | 1000 | 0.0063 | -0.000 (tuning source) |
| sf_cold | 1.433 / 1.940 | 1.389, 1.845 | 68 / 171 | 1.62 | 1000 | 1.4e-4 | 0.109 (load) |
| sf_hot | 1.374 / 1.847 | 1.308, 1.755 | 115 / 316 | 2.37 | 1000 | 0.0036 | 0.078 (tuning source) |
| fs_cold | 1.418 / 1.922 | 1.363, 1.806 | 76 / 192 | 1.64 | 1000 | 2.5e-4 | 0.123 (tuning source) |
| fs_hot | 1.358 / 1.834 | 1.289, 1.723 | 118 / 343 | 2.32 | 1000 | 0.0023 | 0.027 (tuning source) |

The map holds its ratio outside Vtune 0.3 to 0.9 V, so each corner's band over 0.1 to 1.1 V is its
band over 0.3 to 0.9 V, and both own rows of the pump's range read the same figures. The least
VDS - VDSAT is the cheap stage's, at the map's high end at every corner. The core current stays
under 3 mA against the 8 mA row and the common mode is quiet. The band and the swing fail: the top
of the band reaches 1.9 GHz at ff_cold, ss_cold_bcs and ss_hot_bcs only (1.587 GHz at ff_hot_wcs),
the bottom is above 1.5 GHz at ss_cold_bcs (1.521 GHz), and the swing at Vtune 0.1 V is 20 to
147 mVpp against 300 at every corner. A corner whose band stops inside 1.5 to 1.9 GHz has a flat
segment where the map is held, and its KVCO ratio is 1000 by the row's definition. The score is
-1.0, the floor of a row's margin, which the KVCO ratio reaches at every corner but ff_cold and
ss_hot_bcs.

The core's first sizes, the starting point of "The differential core and its buffers", are kept in
sizes/vco_first.toml and are trial 0 of every study. Through both stages (`hopline size --show 0` on
attempt 5's journal) four corners stop oscillating at some point (ss_hot, ss_cold_bcs, ss_hot_bcs,
sf_hot), so they score -2, as trial 0 of the comparison's baseline did. Their cheap stage finds 22
faults, the load or the tuning source out of saturation at the map's high end at eleven corners
among them. Where they oscillate they span
1.314 to 1.588 GHz at the bottom and 1.915 to 2.450 GHz at the top, with 72 to 114 mVpp at Vtune
0.1 V. Trial 722 is the better start: it oscillates everywhere and keeps every device in
saturation but the tuning source at ff_hot_wcs, at its edge, where the first sizes cover more of the
band only at the corners that still oscillate.

## What held the loop back

Three needs pull against each other at every corner, and no trial of the six attempts met them
together.

- The frequency span. Because gm follows the rppd, the passives' corners move the frequency with
  them. At the map's low end trial 722 predicts 1.316 GHz at ss_cold against 1.579 at ss_cold_bcs,
  and 1.554 at ff_cold against 1.290 at ff_cold_wcs, about 20% for R and C 10% apart. The map must
  therefore span about 1.27 (the band) times 1.28 (the corners' spread at one point of the map),
  1.63, from its low end to its high end at one corner. Trial 722's map spans 1.32 to 1.36 in the
  transient and the first sizes' 1.46 to 1.58.
- What a wider span costs. The frequency grows as about the 0.3 power of M2's gm (trial 722 at tt,
  a gm ratio of 2.76 for 1.414 to 1.913 GHz predicted), so a span of 1.63 needs a gm ratio near 5.
  At the top that current takes the load (slow corners) or the tuning source (fast hot corners) out
  of saturation, as at eleven corners of the first sizes with ratio_top 4.5. A lower bottom loses
  the differential mode's growth, the first fault of 240 trials of attempt 5.
- The swing at the low end. At Vtune 0.1 V the tuning current is the map's least, and the swing
  follows it over the impedance at X. Trial 722 reaches at most 147 mVpp there (ff_hot) and 20 mVpp
  at ss_cold, where constant gm gives the least current. The cheap stage cannot see the swing, so it
  stands after the band as the next row to meet.

The settled oscillation also runs below the predicted one: trial 722's top of band is 1.4 to 7.5%
under the predicted frequency at the map's high end (tt 1.806 against 1.913 GHz), and its bottom 0.8
to 7.3% under, so the cheap stage's frequency checks are necessary, not sufficient.

The limiting corners are ff_hot_wcs and ss_hot for the top of the band, ss_cold_bcs for its bottom,
and ss_cold for the swing. The rows band_low_ghz, band_high_ghz, band_pump_low_ghz,
band_pump_high_ghz, swing_mvpp and kvco_ratio are not met on the schematic after six attempts;
core_current_ma and cm_ratio are met by trial 722 at all fifteen corners.

## The best of each bulk option

| bulk of M2 | run | best trial | cheap-stage faults | top of band in the transient (GHz) | swing at Vtune 0.1 / 1.1 V (mVpp) |
|---|---|---|---|---|---|
| VSS | attempt 5 | 722 | 8 | 1.587 to 2.051 | 20 to 147 / 126 to 369 |
| isolbox | attempt 6 | 257 | 21 | 1.327 to 1.731 | 13 to 100 / 106 to 323 |

Trial 257's figures are from `hopline size --show 257` on attempt 6's journal. It oscillates at
every point of every corner with the common-mode ratio at most 0.0072 and the core current at most
3.26 mA, but its map's ratio_top is 1.77, so its band is narrow and sits low: no corner reaches
1.9 GHz. The isolbox gives a more even swing at the top of the map, 264 to 323 mVpp at every corner
but ss_hot_bcs (106), and more at the cold corners (268 mVpp at ss_cold against trial 722's 130), but
no more at the bottom. Its common mode grows at the high end of four cold corners in the cheap
stage. Neither option meets the rows, so the core keeps M2's bulk at VSS, which sign-off checks in
full.

## The method against plain TPE

`make size-compare`: the same space and seed, 80 trials each on 5 workers, the baseline without the
cheap stage. Neither reached a trial meeting every row, so there is no ratio of transient runs.

| study | trials scored | transient runs | best score | time |
|---|---|---|---|---|
| method | 0 (80 pruned) | 0 | none | 2 min 46 s |
| baseline | 80 | 544 | -2.0 after 15 runs (trial 0), never better | 21 min 13 s |

Every baseline trial has a corner that stops oscillating at some point of the map. Of its 1200
corner runs, 656 had no transient, since the sweep could not reach the map's gm there, and count as
no oscillation. The method spent no transient run, and its pruned trials rank by their shortfall
(the best, trial 55, at 0.281), where the baseline's score is -2 for every trial and ranks none.

The method's 80 trials are the first 80 of attempt 5, since the seed is the same.
