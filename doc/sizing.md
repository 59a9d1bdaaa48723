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
| load W, L, finger width | 15 to 120 um, 0.2 to 0.6 um, 1.5 to 6 um | |
| load mirror's fingers | 1 to 6, whole | the load mirror's diode, that many load fingers |
| load gm, k_load | 5 to 60 | each corner's load current |
| tuning source W, L, finger width | 5 to 60 um, 0.13 to 0.5 um, 2 to 6 um | |
| tank cap side | 3 to 30 um, square | |
| midpoint rppd length | 0.5 to 8 um, 4 um wide | |
| cross-coupled pair | an NMOS pair on XP and XN, or none | |
| the pair's form | M1's length and finger width, or its own | in M1's form its length and finger width, so that its current is a fixed share of the load's |
| pair W, L, finger width | 5 to 80 um, 0.13 to 1 um, 1.5 to 10 um | the pair's finger count |
| varactor | a PMOS on each X, or none | |
| varactor W, L, finger width | 10 to 160 um, 0.13 to 1 um, 1 to 5 um | the varactor's finger count |
| the varactors' well rppd length | 0.5 to 8 um, 4 um wide | |
| follower type | PMOS in its own n-well, or NMOS | the tail's and mirror's type; VBB 0 V for PMOS, 1.2 V for NMOS |
| follower W, L, finger width | 20 to 150 um, 0.13 to 0.3 um, 2 to 6 um | |
| tail W, finger width | 40 to 250 um, 2 to 6 um, L 0.5 um | the tail mirror's diode, one tail finger |
| tail current | 0.5 to 3 mA | |
| coupling cap side | 10 to 25 um, square | |
| the followers' gate rppd length | 2 to 40 um, 0.5 um wide | |
| tuning map, k and ratio_top | 4 to 40, 1.5 to 8 | each corner's VCTRL at each Vtune |
| VVAR at the map's low and high ends | 0.1 to 1.1 V each, either way round, 0.1 V inside the rails for the tuning amplifier's output | VVAR at each Vtune |
| reference | the rppd on chip, or a resistor on the pin RBIAS | R of the map at each corner |
| outside resistor | 4 to 6.5 kOhm | |

Widths and lengths are rounded to 10 nm, each finger's width too, and the map's figures to three
decimals before a trial is judged, so that the sizes written are the sizes judged. The first four
attempts' spaces differ as their table says ("The runs"). Attempts 1 to 6 ran before the varactor,
its well rppd, the reference and the outside resistor were variables; attempts 7 to 11 run over the
table without the pair, the load mirror's fingers and the gate rppd, some with a choice held ("The band
over corners"). The load's finger width started at 2 um until the pair came in.

## The constant-gm map

The bias cell holds gm against a reference resistor R, so the benches bias the core the same way
with ideal sources. At each corner M1's gm is k_load / R, and M2's own gm is ratio(Vtune) k / R. The
ratio is 1 at Vtune 0.3 V and ratio_top at 0.9 V, linear between and held outside, so Vtune 0.1 and
1.1 V give the currents of 0.3 and 0.9 V. A sweep of the load current finds the one that gives M1 its
gm. A sweep of VCTRL from 0.2 to 1.2 V in 5 mV steps then reads each Vtune's VCTRL off M2's gm up to
its peak. A target under the gm at the sweep's start, or over its peak, fails the corner. Where the
tuning source starts and the pair gives way, M2's gm can dip at the sweep's start; a target that it
meets twice there fails too.

M2 carries the tuning source's current and the cross-coupled pair's, and the pair's follows VGS1, not
Vtune. The map holds M2's own gm to the target, the pair's current included, so the hardware takes a
copy of the pair's current out of the tuning source's replica ("The VCO", section "The pair's share").
From the pair's arrival until this change the map set the tuning source's current at the value where
M2 alone would have the target gm, so M2's gm ran over it by the pair's share, most at the map's low
end ("The window's best on the hardware's map" below).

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
capacitance on X and the cross-coupled pair in both modes. The cheap stage prunes only what the
transient stage or the own row cm_decay_ns would fail. A corner fails on any of these.

- No growing differential pair, or more than one, at any point.
- A common-mode root that does not decay at any point. A large varactor at high current can grow a
  common mode between the map's ends while both ends are quiet.
- A common mode that decays, but takes longer than the own row cm_decay_ns allows (30 ns) to fall
  tenfold, at any point. The row is measured at Vtune 0.1, 0.6 and 1.1 V on the extracted netlist;
  the loop takes the whole grid.
- The predicted frequency at the map's high end under the band's 1.9 GHz. The settled oscillation
  runs below the small-signal frequency, so such a corner cannot reach 1.9 GHz.

Each device's saturation margin, VDS - VDSAT at DC (M1, M2, load, tuning source, pair, follower,
tail), is reported, and so is the same margin less the peak swing at the node that takes from its VDS:
X for M2 (its source), the tuning source and the pair, Y for M1 and the load, the output for the
follower and the tail. The swing at X is a quarter of the swing row's 300 mVpp, 75 mV, and the swing
at Y and at the output is that times the ratio of their amplitudes to X's in the least damped
differential pair of the modes, which a small kicked transient reads within 4% ("The oscillation modes
of the core", section "The cross-coupled pair"). Neither margin prunes: the hand-moved design ("The pair and the
isolbox in the loop") meets every row of the transient stage with its tuning source 0.070 V out of
saturation at DC (ff_hot_wcs) and its load 0.033 V out (ss_hot), both at the map's high end. The
predicted frequency at the map's low end is no fault either. On the first sizes the settled
oscillation ran 3 to 13% below it, and with the pair it runs 21 to 29% below, so a bound on it pruned
designs that the transient stage passes.

A pruned trial reports its shortfall to the sampler, so that a near miss ranks above a wide one. At
each point the misses of the differential pair's damping and the common mode's growth (in 1/ns), of
the common mode's decay (by the row's 30 ns, at most 1) and of the least margin less the swing (in
0.1 V) are added, and the points' sums are averaged over the grid. The frequency's misses at the two
ends are added to that, each by its band edge, the low end's past 1.15 times 1.5 GHz. A map that M2
cannot reach counts 4 at that corner. The trial's shortfall is the mean over the corners.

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
which gets -2. A band that stops inside 1.5 to 1.9 GHz has a flat piece there, where the map is held,
and its KVCO ratio reads 1000 however near the edge it stops; its KVCO margin is then the least of the
band rows' margins, so that a band 1% short ranks above one 10% short. A KVCO ratio of 1000 from a
fold inside a band that covers 1.5 to 1.9 GHz keeps the floor. The score is the worst corner's least
margin; a trial meets every row when it is 0 or more.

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

## The band over corners

The reference on the pin RBIAS and the varactor pair came into the space after attempt 6, and the
loop was run again over them. Attempts 7 and 8 ran on earlier states of the loop: three points of the
map in the cheap stage, no common-mode decay check, five transient points, and a shortfall summed
over the points rather than averaged. Their journals were lost with build/ at a machine restart, so
their figures are the ones their progress lines printed. Attempts 9 to 11 ran on commit b8929ad,
whose loop is the one this document describes. The `--show` runs below ran on the tree of the commit
that adds this section, which adds only the least swing to what `--show` prints. A first run of
attempt 9 was stopped at 172 trials, since it still summed the shortfall and ranked maps that M2
cannot reach above near misses. A second was cut off by a machine restart at about 165 trials, and
attempt 9 was run again from its first trial.

| attempt | space | seed | trials | workers | time | past the cheap stage | best near miss |
|---|---|---|---|---|---|---|---|
| 7 | sizes/vco.space.toml, both choices | 11 | 418 of 800, stopped | 8 | 11 min 33 s | 0 | trial 361, 6 faults, rppd and no varactor |
| 8 | pin and varactor held, `make size-pin-varactor` | 11 | 353 of 600, stopped | 8 | 11 min 45 s | 0 | trial 169, 1 fault: no growing differential pair at the map's low end of ss_hot_bcs |
| 9 | pin and varactor held, `make size-pin-varactor WORKERS=4` | 11 | 600 | 4 | 25 min 54 s | 0 | trial 571, shortfall 0.0051, 11 faults |
| 10 | as 9, seed 12, from trial 571 of attempt 9 | 12 | 400 | 3 | 21 min 16 s | 0 | trial 280, shortfall 0.0005, 5 faults |
| 11 | rppd and varactor held | 13 | 400 | 4 | 17 min 59 s | 0 | trial 350, shortfall 0.0144, 16 faults |

Attempt 7's sampler kept to trial 0's choices, the rppd and no varactor, and drew the pin in 15
trials and the varactor in 15, which is why attempts 8 to 11 hold them. Attempt 8's best held its
varactors at 10 to 13 um with VVAR near 1.1 V at both ends of the map, so it tuned little. Attempts 9
to 11 judge what the review of the change asked for (design review S12), which attempts 7 and 8 did
not. Attempt 11 holds the rppd with the varactor, so that both references ran on the same loop and
the same tree. Attempts 9 and 11 ran side by side on 4 workers each, and attempt 10 beside the
comparison below, so their times are upper bounds.

The first fault that each trial printed, by kind:

| fault | 9 | 10 | 11 |
|---|---|---|---|
| predicted f0 at the map's high end under 1.9 GHz | 309 | 105 | 42 |
| predicted f0 at the map's low end over 1.725 GHz | 78 | 50 | 7 |
| no growing differential pair, or more than one | 74 | 135 | 266 |
| common mode decaying tenfold in over 30 ns | 84 | 47 | 59 |
| common mode growing | 4 | 8 | 6 |
| a device out of saturation | 45 | 45 | 12 |
| a gm target out of the sweep's reach | 6 | 10 | 8 |

With the pin the sampler kept the map narrow in attempt 9 (ratio_top 1.5 to 2.0 among its best 50
trials), with VVAR between 0.86 and 1.10 V at both ends, so the varactors added little span. Started
from attempt 9's best, attempt 10's best 50 reach ratio_top 1.7 to 2.3 with VVAR rising with Vtune
(0.73 to 1.07 V at the low end, 0.86 to 1.10 V at the high end). That drives the varactors deeper
into inversion as the current rises, so their capacitance rises with Vtune and works against the
span; the loop spends the varactor on the differential mode's growth at the map's low end, where
gm is least, rather than on span. In all three attempts the best 50 keep the varactors at 10 to 22 um and
the tank cap at 6 to 12.5 um. Of the 26 trials with varactors of 40 um or more, 12 lost the
differential mode's growth first and 10 left the map out of the sweep's reach. Among the best 50 of
each attempt the coupling cap sits at 23 to 25 um, near its 25 um top, for the buffers' gain.

### The best of the new design

Trial 280 of attempt 10 has the least shortfall of attempts 9 to 11. `hopline size --show 280` on
attempt 10's journal runs it through both stages: the reference on the pin, RBIAS 6422 Ohm, k 23.20,
ratio_top 2.13, tank cap 9.2 um, varactors 13.1 um at L 0.24 um, VVAR 0.795 V at Vtune 0.3 V rising
to 1.065 V at 0.9 V, which takes each varactor from 32.6 to 37.6 fF at tt. Beside it, the
same sizes with `--size core.tuning.reference=rppd --size core.tuning.k=18.814`, the rppd reference
at the gm that the pin gives at tt (the reference rppd reads 5208 Ohm at tt). The swing is the least
over the thirteen points, the row's figure.

| corner | pin: f_min, f_max (GHz) | pin: swing (mVpp) | rppd: f_min, f_max (GHz) | rppd: swing (mVpp) |
|---|---|---|---|---|
| tt | 1.495, 1.896 | 161 | 1.525, 1.962 | 200 |
| tt_cold | 1.532, 1.925 | 114 | 1.567, 1.973 | 179 |
| tt_hot | 1.409, 1.846 | 232 | 1.456, 1.934 | 233 |
| ss_cold | 1.516, 1.930 | 96 | 1.511, 1.925 | 127 |
| ss_hot | 1.414, 1.869 | 222 | 1.417, 1.863 | 178 |
| ff_cold | 1.558, 1.956 | 101 | 1.640, 2.064 | 213 |
| ff_hot | 1.440, 1.887 | 214 | 1.526, 2.040 | 269 |
| ss_cold_bcs | no oscillation from Vtune 0.1 to 0.45 V | 0 | no oscillation from Vtune 0.8 V up | 0 |
| ss_hot_bcs | 1.549, 2.015 | 170 | no oscillation from Vtune 0.55 V up | 0 |
| ff_cold_wcs | 1.411, 1.777 | 159 | 1.390, 1.736 | 166 |
| ff_hot_wcs | 1.311, 1.737 | 253 | 1.290, 1.676 | 221 |
| sf_cold | 1.547, 1.954 | 103 | 1.595, 2.039 | 165 |
| sf_hot | 1.431, 1.879 | 225 | 1.504, 1.997 | 214 |
| fs_cold | 1.510, 1.894 | 126 | 1.538, 1.923 | 186 |
| fs_hot | 1.389, 1.822 | 236 | 1.421, 1.877 | 242 |

The core current is at most 2.06 mA with the pin and 2.33 mA with the rppd. The KVCO ratio is 1000
at every corner that oscillates but tt_hot with the rppd (1.27), since each band stops inside 1.5 to
1.9 GHz. The common-mode ratio is at most 0.0086 with the pin; with the rppd it reaches 0.12 at
ff_hot_wcs, over the row's 0.1. The cheap stage finds 5 faults with the pin and 94 with the rppd.

The pin does what section 12 of the architecture foretold for the spread. Over the corners that
oscillate, the bottom of the band spreads by 1.19 (1.311 to 1.558 GHz) and the top by 1.16 (1.737 to
2.015 GHz), against 1.27 and 1.23 with the rppd. Each corner's own span is 1.25 to 1.33, against the
1.27 of the band times that spread, about 1.5. The price of the pin is the corner at which gm Rf is
least: the pin holds M2's gm while Rf falls with the rppd at bcs, and at ss_cold_bcs the differential
pair does not grow at the bottom of the map. The rppd raises gm there, and loses ss_cold_bcs and
ss_hot_bcs at the top of the map instead, where the load leaves saturation (VDS - VDSAT -0.042 and
-0.087 V at the map's high end).

Trial 280 is not better than trial 722 on the rows: it stops oscillating at ss_cold_bcs, which fails
start-up, where trial 722 oscillates at every corner, so sizes/vco.toml keeps trial 722. Trial 571
of attempt 9, the best before attempt 10 started from it, gives the same picture with a narrower
map (ratio_top 1.73): no oscillation at ss_cold_bcs, a bottom of 1.424 to 1.695 GHz and a top of
1.721 to 1.987 GHz.

### The method against plain TPE on the new space

`make size-compare WORKERS=5` on commit b8929ad: the committed space with both references and the
varactor as choices, seed 11, 80 trials each, the baseline without the cheap stage. Neither reached a
trial meeting every row, so there is again no ratio of transient runs.

| study | trials scored | transient runs | best | time |
|---|---|---|---|---|
| method | 0 (80 pruned) | 0 | trial 43, shortfall 0.086, 49 faults, rppd and no varactor, M2 in an isolbox | 2 min 34 s |
| baseline | 80 | 984 | -1.0 after 15 runs (trial 0, trial 722's sizes), never better | 51 min 53 s |

Nine baseline trials score -1.0, the floor of a row's margin, and 71 score -2, a corner that stops
oscillating, so the baseline ranks none of them above trial 0. Both studies drew the rppd in most
trials (74 and 74 of 80) and the pin in 6, since trial 0 holds the rppd. The method's 80 trials are
not the first 80 of attempt 9 or 11, whose spaces hold the choices.

### What stops each row

No trial of attempts 7 to 11 passed the cheap stage, so no row of the band was met at every corner on
this design either. The figures below are trial 280's (the new design, "The best of the new design")
and trial 722's (sizes/vco.toml, "The sizes"), through the transient stage.

| row | limit | trial 280, worst corner | trial 722, worst corner | what holds it |
|---|---|---|---|---|
| band_low_ghz, band_pump_low_ghz | at most 1.5 GHz | ff_cold, 1.558 GHz; no oscillation at the bottom of ss_cold_bcs | ss_cold_bcs, 1.521 GHz | the differential pair's growth at the map's low end of ss_cold_bcs, where gm Rf is least |
| band_high_ghz, band_pump_high_ghz | at least 1.9 GHz | ff_hot_wcs, 1.737 GHz | ff_hot_wcs, 1.587 GHz | the tuning source's saturation at the map's high end of ff_hot and ff_hot_wcs (VDS - VDSAT 0.001 V in trial 280's cheap stage) |
| swing_mvpp | at least 300 mVpp | ss_cold, 96 mVpp | ss_cold, 20 mVpp | the least tuning current at the map's low end, and the load's headroom at the high end of the slow cold corners |
| kvco_ratio | at most 3 | 1000 at every corner | 1000 at 13 corners | the band stops inside 1.5 to 1.9 GHz |

The gm ratio of the map is held from above by the tuning source at the fast hot corners and the load
at the slow ones, and from below by the differential mode's growth, so the loop keeps ratio_top
at 2.3 or under with the pin. A varactor large enough to add span loses the growth at the map's low end
first. The rows band_low_ghz, band_high_ghz, band_pump_low_ghz, band_pump_high_ghz, swing_mvpp and
kvco_ratio are therefore out of reach on the schematic of this design after attempts 9 to 11, the
three on the loop described here.

## The pair and the isolbox in the loop

The architecture's section 13 ("The window of each corner") measured, on spike runs, that a
cross-coupled NMOS pair on XP and XN and M2 in the isolbox together move all three walls of each
corner's oscillating window. Its spikes moved sizes of trial 722 outside the loop into a design that
met every row of the transient stage at 14 corners. The loop now holds what that design needs.

- The pair is a choice of the space (core.pair), drain on one X, gate on the other, source and bulk at
  VSS, with no tail since X sits at VGS1. In M1's form it takes M1's length and finger width, so that
  its current is a fixed share of the load's and its gm follows the constant-gm map; in the free form
  its length and finger width are its own. The netlist repeats the kit device on each side.
- The map set the tuning source's current, so that the pair's share flowed through M2 on top of the
  target; it now holds M2's own gm to the target ("The constant-gm map").
- The modes take the pair in both modes ("The oscillation modes of the core", section "The
  cross-coupled pair"), and report the ratios of Y's and the output's amplitudes to X's.
- The cheap stage reports the saturation margins at DC and less the swing, and prunes on neither,
  and the predicted frequency at the map's low end no longer prunes ("The cheap stage").
- Every deck that holds the isolbox sets `.nodeset` of 0.4 V on XP and XN, against the kit model's
  false operating point that section 13's spikes met. On sizes/vco_hand.toml at a load current of
  0.15 mA the map's sweep found the same points with and without it at tt, ss_cold and ss_cold_bcs
  (a probe with the line taken out of the deck).
- `hopline core` runs at the corner's load current from the map, and `--fixed-bias` at the sizes
  file's own.
- `hopline size --show` takes a sizes file, judged as it stands, and the sizes file given to
  `hopline size` is its first trial.
- Two levers of the common mode came into the space after the runs below: the load mirror's finger
  count and the followers' gate rppd length.

### The hand-moved design

sizes/vco_hand.toml holds the design of section 13: trial 722 with these sizes moved.

| device | trial 722 | hand-moved |
|---|---|---|
| M2's bulk | VSS | X, in an isolbox of 6.14 um x 17.3 um |
| M1 | 77.94 um / 0.7 um, 18 fingers | 66.78 um / 0.6 um, 18 fingers |
| loads | 76.3 um / 0.48 um, 35 fingers | 55.65 um / 0.35 um, 35 fingers |
| load mirror | 2.18 um / 0.48 um | 1.59 um / 0.35 um |
| tank cap | 8.88 um square | 7.5 um square |
| cross-coupled pair | none | 30 um / 0.6 um, 4 fingers, each side |
| followers | NMOS, trial 722's | PMOS, the first sizes' (sizes/vco_first.toml) |
| reference, k, ratio_top | rppd, 17.322, 2.756 | pin (5.2 kOhm), 33, 2.6 |

Section 13 gives M1 as 66.81 um and the loads as 55.64 um, whose fingers lie off the 10 nm grid
("The variables"), so the file takes 66.78 um and 55.65 um.

Run: `make hand-runs WORKERS=8` on the tree of the commit that adds this section, 3 min 20 s, and
beside it the same two stages with VCTRL found where M2's own gm meets the target, as the map did
before the pair (hopline.tuning_map.vctrl_for patched in a copy of the process, not in the project).
The third pair of columns is sizes/vco_hand_cm.toml, below. A star marks a corner that misses a row of
the transient stage. The swing is the least over the thirteen points.

| corner | band (GHz) | swing (mVpp) | VCTRL from M2's gm: band (GHz) | swing (mVpp) | levers moved: band (GHz) | swing (mVpp) |
|---|---|---|---|---|---|---|
| tt | 1.450 to 2.078 | 448 | 1.372 to 2.055 | 435 | 1.474 to 2.092 | 437 |
| tt_cold | 1.464 to 2.063 | 374 | 1.404 to 2.044 | 371 | 1.489 to 2.078 | 363 |
| tt_hot | 1.414 to 2.098 | 467 | 1.315 to 2.065 | 484 | 1.435 to 2.107 | 455 |
| ss_cold | 1.441 to 2.084 | 309 | 1.376 to 2.064 | 319 | 1.462 to 2.095 * | 298 |
| ss_hot | 1.427 to 2.108 | 328 | 1.325 to 2.081 | 360 | 1.446 to 2.116 | 312 |
| ff_cold | 1.491 to 2.110 | 354 | 1.429 to 2.090 | 353 | 1.518 to 2.126 * | 345 |
| ff_hot | 1.441 to 2.144 | 423 | 1.343 to 2.111 | 441 | 1.464 to 2.157 | 412 |
| ss_cold_bcs | 1.555 to 2.255 * | 276 | 1.485 to 2.232 * | 282 | 1.582 to 2.270 * | 264 |
| ss_hot_bcs | 1.521 to 2.262 * | 297 | 1.412 to 2.233 | 329 | 1.546 to 2.272 * | 277 |
| ff_cold_wcs | 1.381 to 1.935 | 398 | 1.324 to 1.917 | 389 | 1.402 to 1.949 | 389 |
| ff_hot_wcs | 1.346 to 1.985 | 465 | 1.255 to 1.955 | 483 | 1.363 to 1.995 | 456 |
| sf_cold | 1.475 to 2.095 | 356 | 1.411 to 2.076 | 362 | 1.499 to 2.110 | 344 |
| sf_hot | 1.435 to 2.131 | 435 | 1.332 to 2.101 | 457 | 1.456 to 2.140 | 422 |
| fs_cold | 1.448 to 2.037 | 377 | 1.388 to 2.019 | 371 | 1.472 to 2.052 | 367 |
| fs_hot | 1.397 to 2.068 | 462 | 1.301 to 2.037 | 479 | 1.418 to 2.079 | 452 |

The cheap stage's figures and the transient's other rows on sizes/vco_hand.toml, the map setting the
tuning source's current:

| corner | load current (mA) | core current (mA) | KVCO ratio | cm_ratio | VDS - VDSAT at the map's high end (V) | less the swing (V) | slowest common-mode decay (ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.1873 | 3.84 | 1.65 | 0.00024 | 0.058 (tune) | -0.023 (load) | 32.3 |
| tt_cold | 0.1393 | 3.39 | 1.59 | 0.0006 | 0.098 (tune) | -0.020 (load) | 35.4 |
| tt_hot | 0.2804 | 4.91 | 1.42 | 0.00094 | -0.017 (tune) | -0.092 (tune) | 28.3 |
| ss_cold | 0.1453 | 3.40 | 1.44 | 0.00018 | 0.013 (load) | -0.113 (load) | 33.0 |
| ss_hot | 0.2922 | 5.16 | 1.51 | 0.0018 | -0.033 (load) | -0.156 (load) | 30.5 |
| ff_cold | 0.1328 | 3.31 | 1.57 | 0.0003 | 0.052 (tune) | -0.023 (tune) | 36.4 |
| ff_hot | 0.2687 | 4.76 | 1.5 | 0.0087 | -0.069 (tune) | -0.144 (tune) | 28.6 |
| ss_cold_bcs | 0.1453 | 3.41 | 1e+03 | 0.00012 | 0.013 (load) | -0.102 (load) | 31.0 |
| ss_hot_bcs | 0.2922 | 5.19 | 1e+03 | 0.0015 | -0.033 (load) | -0.147 (load) | 25.4 |
| ff_cold_wcs | 0.1328 | 3.27 | 1.46 | 0.00038 | 0.052 (tune) | -0.023 (tune) | 44.5 |
| ff_hot_wcs | 0.2687 | 4.67 | 1.27 | 0.0039 | -0.069 (tune) | -0.144 (tune) | 31.4 |
| sf_cold | 0.1406 | 3.39 | 1.52 | 0.0013 | 0.062 (load) | -0.066 (load) | 34.9 |
| sf_hot | 0.2837 | 5.02 | 1.54 | 0.02 | 0.012 (tune) | -0.106 (load) | 28.1 |
| fs_cold | 0.1374 | 3.34 | 1.61 | 0.00034 | 0.075 (tune) | 0.000 (tune) | 35.7 |
| fs_hot | 0.2766 | 4.78 | 1.42 | 0.00027 | -0.043 (tune) | -0.118 (tune) | 28.6 |

With the map that the hardware sets, 13 corners meet every row of the transient stage. ss_cold_bcs
and ss_hot_bcs miss: their bands start at 1.555 and 1.521 GHz, over 1.5, so the KVCO ratio reads 1000,
and their least swing is 276 and 297 mVpp at the top. Section 13 gave 14 corners and ss_cold_bcs
283 mVpp at 2.232 GHz; with VCTRL found from M2's gm the loop's stages give 14 corners and
ss_cold_bcs 282 mVpp at 2.232 GHz, section 13's figures. The difference is the map: with the pair,
M2 carries the pair's current on top of the tuning source's, so its gm runs over the target and
lifts the bottom of each band by 4.3 to 7.7% and the top by 0.9 to 1.6%. Section 13's spikes fitted
k and ratio_top to the map that absorbed the pair's share; they are the loop's to fit again.

The core current is at most 5.19 mA (ss_hot_bcs), the KVCO ratio 1.27 to 1.65 where the band holds
1.5 to 1.9 GHz, and the common-mode ratio at most 0.02. The tuning source is up to 0.069 V out of
saturation at DC at the map's high end (ff_hot, ff_hot_wcs) and the load up to 0.033 V (ss_hot,
ss_hot_bcs). ff_hot, ff_hot_wcs and ss_hot meet every row of the transient stage all the same, so
neither margin prunes.

### The common mode of the hand-moved design

The cheap stage prunes sizes/vco_hand.toml, and for one thing alone: its common mode falls tenfold in
30.2 to 44.5 ns at some point of the map at ten corners, against the own row cm_decay_ns's 30 ns. The
transient with XP and XN tied ("The cross-coupled pair") reads 26.7 ns at tt and 33.7 ns at ff_cold
at VCTRL 0.6 V, so the miss is real, though the modes' bound overstates it at ff_cold. Two roots set
it, as `hopline modes --sizes sizes/vco_hand.toml --vctrl 0.6 --size ...` shows at the sizes file's
load current.

| change at VCTRL 0.6 V | tt: cm_decay_ns | ff_cold_wcs: cm_decay_ns |
|---|---|---|
| none | 26.8 | 1000, a pair at 2.45 GHz growing at 0.010 1/ns |
| load mirror at two fingers (core.mirror.w_um=3.18, core.mirror.ng=2) | 14.3 | |
| decoupling cap 8 um square | 18.0 | |
| gate rppd 20 um | | 392 |
| gate rppd 10 um | 26.4 | 89.5 |
| gate rppd 5 um | 26.4 | 39.2 |
| gate rppd 2.5 um | 26.4 | 26.1 |
| midpoint rppd 0.8 to 3 um (75 to 230 Ohm) | 27.0 to 37.0 | 1000 |

At tt the slowest root is real, about -0.068 1/ns: the load mirror's gate, where the decoupling cap
meets a diode of one load finger at about 7 uA. More fingers in the diode speed it. At ff_cold_wcs a
common-mode pair near 2.4 GHz barely decays or grows, and the followers' gate rppd damps it through
the coupling cap. A lower midpoint rppd makes both worse. sizes/vco_hand_cm.toml moves the two
levers, the mirror to two fingers and the gate rppd to 10 um: the cheap stage passes it at all
fifteen corners, with the slowest decay 27.6 ns (ff_cold_wcs), and a test holds that. The gate rppd's
load on X lifts the bands by about 1.5% and takes 9 to 20 mVpp of swing, so 11 corners meet every row
of the transient stage: ss_cold's swing is 298 mVpp, ff_cold's band starts at 1.518 GHz, and the two
bcs corners miss as before. The space now holds both levers (the load mirror's fingers, 1 to 6, and
the gate rppd's length, 2 to 40 um), and the hand-moved sizes are the loop's start.

### Not run

- No study of the loop on the new space in the runs above; "The window attempts" below runs it.
- The block: the bias cell is built for the rppd reference and NMOS followers only, so the
  hand-moved sizes make no top cell, and the sign-off benches do not run on them.
- The block's common-mode bench with the pair. It reads its trace only until the differential
  reaches 10 mV, and with the pair the differential grows out of the solver's rounding at 1 to
  2.7 1/ns: `hopline core --fixed-bias --sizes sizes/vco_hand.toml --bench core_cmkick --corner tt
  --vctrl 0.6` shows 643 mVpp of differential 14 to 18 ns after a common-mode kick. A common mode that
  takes 27 ns to fall tenfold cannot be read before that, so the bench would print 1000 on such a
  design. Tying XP to XN, as benches/core_cmtied.sp does, reads it.

## The window attempts

Attempts 12 to 14 start from sizes/vco_hand_cm.toml, the hand-moved design with the common mode's two
levers moved ("The pair and the isolbox in the loop"), whose values are each study's trial 0, and
attempts 15 and 16 from attempt 14's best. They ran on the tree of the commit that adds this section.
Before them the score took one change: a band that stops short of 1.5 or 1.9 GHz gives its KVCO row
the band's own miss ("The transient stage and the score"), since with the floor of -1 every near miss
of the hand-moved design scored the same.

- Attempt 12, `make size-window-vss`: the whole space of sizes/vco.space.toml with the pair held and
  M2's bulk at VSS. The plan runs the bulk at VSS first, since sign-off then checks all of the block.
- Attempt 13, `make size-window`: sizes/vco_window.space.toml, every size of the hand-moved design
  within about a quarter of its value, M2 in the isolbox and the pair held, the reference on the pin.
  The buffers, the decoupling cap and the pin's resistor stay as they are.
- Attempt 14, `make size-window-refine`: Nelder-Mead from attempt 13's best, the better of the two, in
  at most 40 evaluations over attempt 13's continuous variables.
- Attempt 15, `make size-window-map`: sizes/vco_window_map.space.toml, the map (k, ratio_top, k_load),
  the tank cap and the pair alone, from attempt 14's best, since its misses call for a wider span at
  each corner ("What stops the best" below).
- Attempt 16, `make size-window-map-refine`: Nelder-Mead from attempt 15's best in at most 20
  evaluations.

| attempt | seed | trials | workers | time | past the cheap stage | best | first faults by kind |
|---|---|---|---|---|---|---|---|
| 12 | 11 | 400 | 3 | 34 min 6 s | 0 | trial 374, shortfall 0.361, 71 faults | predicted f0 at the map's high end under 1.9 GHz (219), no growing differential pair (168), a gm target out of reach (10), common mode too slow (2) or growing (1) |
| 13 | 13 | 60 | 5 | 56 min 32 s | 36 | trial 22, score -0.0336 | common mode too slow (20), no growing differential pair (3), common mode growing (1) |
| 14 | 13 | 40 evaluations | 8 | 34 min 5 s | 40 | score -0.0316 | none |
| 15 | 17 | 40 | 6 | 47 min 5 s | 36 | trial 39, score -0.0167 | common mode too slow (2), no growing differential pair (2) |
| 16 | 17 | 20 evaluations | 8 | 18 min 2 s | 20 | score -0.0108 | none |

Attempts 12 and 13 ran side by side on the machine's eight cores, so their times are not those of a
run alone. The score is the worst corner's least margin ("The transient stage and the score"), and a
pruned trial's value is -2 less its shortfall. Trial 0 of attempt 12, the hand-moved design with M2's
bulk at VSS, has a shortfall of 0.840 and 26 faults, the first of them no growing differential pair at
the map's high end of tt_hot. The
study then left the hand-moved design's region: its best, trial 374, holds the rppd reference, a
65 um varactor and a 12 um pair, and oscillates at every point of seven corners only (tt_hot, ff_cold,
ff_hot, ff_cold_wcs, ff_hot_wcs, fs_cold, fs_hot), at 0.99 to 1.44 GHz with at most 179 mVpp. Its
cheap stage finds no growing differential pair at any point of ss_cold, ss_hot and the two bcs corners,
and the predicted frequency at the map's high end 1.19 to 1.47 GHz wherever it has one. None of the
400 trials passed the cheap stage. The architecture's section 13 found the same on its spikes: with
the bulk at VSS the swing held 300 mVpp over 1.5 to 1.9 GHz at one corner of fifteen.

Each best is a sizes file of its own, written by `hopline size --show N --write` or by the
refinement's `--write` into a copy of the study's first sizes without their comments, so that it can be
run again without its journal:

| file | from | score |
|---|---|---|
| sizes/vco_window_vss.toml | attempt 12, trial 374 (`--space build/size_window_vss/space.toml --run-dir build/size_window_vss --show 374`) | -2.0, eight corners stop oscillating at some point |
| sizes/vco_window.toml | attempt 13, trial 22 (`--space sizes/vco_window.space.toml --show 22`, the journal copied to build/size_window_show) | -0.0336 |
| sizes/vco_window_refined.toml | attempt 14 (`make size-window-refine`) | -0.0316 |
| sizes/vco_window_map.toml | attempt 15, trial 39 (`--space sizes/vco_window_map.space.toml --run-dir build/size_window_map --show 39`) | -0.0167 |
| sizes/vco_window_map_refined.toml | attempt 16 (`make size-window-map-refine`) | -0.0108 |

`hopline size --show` on the first three files (2 workers each, 3 min 16 s to 3 min 33 s). A star
marks a corner that misses a row of the transient stage; the swing is the least over the thirteen
points.

| corner | attempt 12: band (GHz) | swing (mVpp) | attempt 13: band (GHz) | swing (mVpp) | attempt 14: band (GHz) | swing (mVpp) |
|---|---|---|---|---|---|---|
| tt | no oscillation at some point * | | 1.436 to 1.986 | 432 | 1.433 to 1.983 | 432 |
| tt_cold | no oscillation at some point * | | 1.447 to 1.965 | 362 | 1.444 to 1.962 | 362 |
| tt_hot | 1.097 to 1.300 * | 17 | 1.425 to 2.012 | 520 | 1.422 to 2.009 | 520 |
| ss_cold | no oscillation at some point * | | 1.427 to 1.968 | 357 | 1.424 to 1.965 | 357 |
| ss_hot | no oscillation at some point * | | 1.451 to 2.024 | 432 | 1.448 to 2.020 | 432 |
| ff_cold | 1.200 to 1.435 * | 64 | 1.476 to 2.011 | 344 | 1.474 to 2.008 | 344 |
| ff_hot | 1.188 to 1.410 * | 99 | 1.445 to 2.038 | 487 | 1.442 to 2.035 | 487 |
| ss_cold_bcs | no oscillation at some point * | | 1.540 to 2.131 * | 326 | 1.538 to 2.128 * | 326 |
| ss_hot_bcs | no oscillation at some point * | | 1.550 to 2.174 * | 403 | 1.547 to 2.169 * | 401 |
| ff_cold_wcs | 0.998 to 1.193 * | 9 | 1.364 to 1.844 * | 377 | 1.362 to 1.841 * | 377 |
| ff_hot_wcs | 0.989 to 1.173 * | 14 | 1.349 to 1.893 * | 514 | 1.346 to 1.890 * | 514 |
| sf_cold | no oscillation at some point * | | 1.457 to 1.992 | 357 | 1.455 to 1.989 | 357 |
| sf_hot | no oscillation at some point * | | 1.453 to 2.048 | 513 | 1.450 to 2.044 | 513 |
| fs_cold | 1.102 to 1.318 * | 15 | 1.431 to 1.942 | 362 | 1.429 to 1.939 | 362 |
| fs_hot | 1.091 to 1.292 * | 38 | 1.402 to 1.980 | 513 | 1.400 to 1.977 | 513 |

Attempt 14 moved attempt 13's trial 22 by little: Nelder-Mead's best is 0.002 better (M1 63.24 um
against 63.07, the loads at L 0.33 um against 0.32), and none of its 40 evaluations moved the worst
corner off the band's edges. Attempt 15 then widened each corner's span with the map's ratio_top, and
attempt 16 refined it. The best of all, sizes/vco_window_map_refined.toml, through `hopline size
--show` (6 workers, 1 min 15 s), a star marking a corner that misses a row:

| corner | band (GHz) | swing (mVpp) | core current (mA) | KVCO ratio | cm_ratio |
|---|---|---|---|---|---|
| tt | 1.414 to 2.029 | 471 | 3.80 | 1.63 | 0.002 |
| tt_cold | 1.422 to 2.004 | 392 | 3.28 | 1.63 | 0.0044 |
| tt_hot | 1.402 to 2.064 | 520 | 5.01 | 1.5 | 0.00053 |
| ss_cold | 1.401 to 2.010 | 382 | 3.30 | 1.5 | 0.0002 |
| ss_hot | 1.421 to 2.071 | 357 | 5.27 | 1.49 | 0.0012 |
| ff_cold | 1.450 to 2.052 | 373 | 3.19 | 1.79 | 0.00052 |
| ff_hot | 1.424 to 2.100 | 506 | 4.81 | 1.42 | 0.0029 |
| ss_cold_bcs * | 1.510 to 2.178 | 344 | 3.31 | 1e+03 | 0.015 |
| ss_hot_bcs * | 1.516 to 2.225 | 327 | 5.30 | 1e+03 | 0.1 |
| ff_cold_wcs * | 1.343 to 1.881 | 408 | 3.15 | 1e+03 | 0.0015 |
| ff_hot_wcs | 1.331 to 1.948 | 544 | 4.72 | 1.38 | 0.00033 |
| sf_cold | 1.432 to 2.033 | 388 | 3.29 | 1.75 | 0.00015 |
| sf_hot | 1.427 to 2.098 | 480 | 5.13 | 1.58 | 0.05 |
| fs_cold | 1.408 to 1.980 | 392 | 3.23 | 1.66 | 0.00093 |
| fs_hot | 1.382 to 2.035 | 528 | 4.87 | 1.5 | 0.0079 |

It meets every row of the transient stage at twelve corners. Its cheap stage finds no fault, and the
common mode falls tenfold in at most 13.9 ns (ff_hot_wcs) against the own row's 30 ns. The swing is
327 to 544 mVpp, the core current at most 5.30 mA, and the KVCO ratio 1.38 to 1.79 where the band
covers 1.5 to 1.9 GHz. The common-mode ratio reaches 0.10 at ss_hot_bcs, at the row's limit of 0.1,
where attempt 14's best gave 0.00036; the larger pair's common mode is the cost. The load is 0.044 V
out of saturation at DC at the map's high end of ss_hot and ss_hot_bcs, and the tuning source 0.036 V
at ff_hot and ff_hot_wcs, and those corners meet every row of the transient stage but ss_hot_bcs's
band. Its sizes against the hand-moved design's:

| device | sizes/vco_hand_cm.toml | sizes/vco_window_map_refined.toml |
|---|---|---|
| M1 | 66.78 um / 0.6 um, 18 fingers | 63.24 um / 0.6 um, 17 fingers |
| M2, in the isolbox | 69.08 um / 0.15 um, 22 fingers, box 6.14 x 17.3 um | 78.12 um / 0.17 um, 28 fingers, box 5.79 x 21.76 um |
| Rf | 6.17 um | 5.67 um |
| loads | 55.65 um / 0.35 um, 35 fingers, mirror 2 fingers | 54.06 um / 0.33 um, 34 fingers, mirror 3 fingers |
| tuning sources | 28.73 um / 0.13 um, 13 fingers | 31.07 um / 0.14 um, 13 fingers |
| tank cap, midpoint rppd | 7.5 um square, 6.8 um | 8.47 um square, 7.04 um |
| cross-coupled pair | 30 um / 0.6 um, 4 fingers | 30.33 um / 0.52 um, 3 fingers |
| followers' gate rppd | 10 um | 11.89 um |
| k, ratio_top, k_load | 33, 2.6, 14.434 | 31.712, 2.687, 15.828 |

### What stops the best

Three corners miss, each at one edge of the band and by 0.7 to 1.1%:

| corner | rows | figure | limit | where |
|---|---|---|---|---|
| ss_cold_bcs | band_low_ghz, band_pump_low_ghz | 1.510 GHz | at most 1.5 | Vtune 0.1 to 0.3 V, the map's low end |
| ss_hot_bcs | band_low_ghz, band_pump_low_ghz | 1.516 GHz | at most 1.5 | the map's low end |
| ff_cold_wcs | band_high_ghz, band_pump_high_ghz | 1.881 GHz | at least 1.9 | Vtune 0.9 to 1.1 V, the map's high end |

Each of the three bands stops inside 1.5 to 1.9 GHz, so its KVCO ratio reads 1000 as well. The wall
is the passives' corner. The reference on the pin holds M2's gm over the corners, so the map no longer
spreads the band, but the tank cmim and the rppd of Rf still do: the bottoms run from 1.331 GHz
(ff_hot_wcs) to 1.516 GHz (ss_hot_bcs), and the tops from 1.881 GHz (ff_cold_wcs) to 2.225 GHz
(ss_hot_bcs). A change of k moves every corner's band by about the same factor, so the band holds at
every corner only when the least top over the greatest bottom reaches 1.9 / 1.5 = 1.267. Attempt 14's
best gave 1.841 / 1.547 = 1.190, 6.5% short, with each corner spanning 1.35 to 1.41 at ratio_top 2.448.
Attempts 15 and 16 raised ratio_top to 2.687 and the pair to 30 um, and the best gives 1.881 / 1.516 =
1.241, 2.1% short. A wider ratio costs the common mode at ss_hot_bcs (cm_ratio 0.10, at its limit)
and the load's headroom at the top of the slow hot corners (swing 327 mVpp at ss_hot_bcs, 9% over
the row). The rows band_low_ghz, band_high_ghz, band_pump_low_ghz, band_pump_high_ghz and
kvco_ratio are therefore unmet on the schematic after attempts 12 to 16, by 0.7 to 1.1%, at
ss_cold_bcs, ss_hot_bcs and ff_cold_wcs. Extraction will lower every frequency (other SG13G2
oscillators lost 21 to 26%), which the map's k can take back, but not the spread.

### The share of the negative conductance

`hopline negative` takes, at every corner and point of the map, the conductance at X in the
differential mode at the modes' predicted frequency: the gyrator's Re(1/Zin) and the pair's gds - gm
(the other X at -v(X)). On the best, sizes/vco_window_map_refined.toml (`make rf-cut-runs
WORKERS=2`, 1 min 23 s with the runs of the next section):

| point | predicted f0 (GHz) | gyrator (mS) | pair (mS) | the gyrator's share |
|---|---|---|---|---|
| the map's low end | 1.722 to 1.853 | -2.02 to -3.05 | -1.53 to -1.57 | 0.57 (ff_cold) to 0.66 (ss_hot) |
| the map's high end | 2.161 to 2.424 | -5.41 to -7.24 | -1.43 to -1.49 | 0.79 (ss_cold_bcs) to 0.83 (ss_hot) |

The pair gives about 40% of the negative conductance at the bottom of the band and a fifth at the
top; on attempt 14's best, with a 25 um pair, it gave 30 to 40% and 15 to 19%. Its gm follows the load
current through V(X) = VGS1, and the gyrator's part grows with M2's gm along the map. A test holds the
pair's figure to gds - gm from the operating point, and the gyrator's Zin to a three-node solve
written apart from the tool.

### The fault rf_cut against the pair

The fault cuts Rf below the value at which the gyrator's own Re(Zin) turns positive across the band.
`hopline negative` finds that Rf at the core's operating point at every corner and point of the map,
by bisection on the least Re(Zin) over 1.5 to 1.9 GHz, and turns it into the rppd's length at that
corner from two ngspice readings of the rppd (its end resistance is 63 to 74 Ohm, so a length is not
proportional to Rf). It takes the cut twice: the gyrator alone (M1, M2, Rf, and in the isolbox M2's
bulk and junction on X), and loaded, with the load device on Y as it sits in the core. The same run,
and the same target with `WINDOW_SIZES=sizes/vco_window_refined.toml` on attempt 14's best:

| design | cut | least length (um) | at | Rf there | the length's Rf at tt, ss_cold_bcs |
|---|---|---|---|---|---|
| attempt 16's best | the gyrator alone | 0.224 | ff_hot_wcs, the map's high end | 128.1 Ohm | 128 Ohm, 126 Ohm |
| attempt 16's best | loaded | 1.179 | ff_hot_wcs, the map's high end | 403.4 Ohm | 373 Ohm, 344 Ohm |
| attempt 14's best | the gyrator alone | 0.344 | ff_hot_wcs, the map's high end | 162.7 Ohm | 158 Ohm, 153 Ohm |
| attempt 14's best | loaded | 1.229 | ff_hot_wcs, the map's high end | 417.9 Ohm | 386 Ohm, 356 Ohm |

The gyrator alone keeps a negative Re(Zin) down to a few hundred Ohm, and its least cut lies under
the rppd's least length of 0.5 um, so no rppd of Rf's 1 um width draws it. On sizes/vco_hand_cm.toml
the gyrator-alone cut falls under the rppd's end resistance at five points (ff_hot, ff_hot_wcs and
fs_hot at the map's top), where no length at all gives it. The loaded cut can be drawn everywhere, so
it is the one a fault can take.

With Rf at 0.98 of the least loaded cut, on the 10 nm grid, `hopline size --show` at tt and
ss_cold_bcs:

| design, Rf | tt | ss_cold_bcs |
|---|---|---|
| attempt 16's best, 1.15 um | oscillates at Vtune 0.1 to 0.75 V, 2.17 to 2.86 GHz, 98 to 147 mVpp at the core; decays from 0.8 V (-1.5 to -28% across the window) | no point oscillates |
| attempt 14's best, 1.20 um | no point oscillates | no point oscillates |

With the 30 um pair of attempt 16, tt still oscillates with Rf under the cut, out of the band and with
an envelope of 49 to 74 mV, under the start-up row's floor of 150 mV; with attempt 14's 25 um pair it
does not oscillate. The tt figures per
point were read with hopline.trace from the show's own transient (build/rf_cut/show of `make
rf-cut-runs`) by a script outside the project, since the show prints the least swing only. On sizes/vco_hand_cm.toml `hopline size --show ... --size gyrator.rf.l_um=L`
over 2.0 to 3.0 um, with the map's high end held to 660 ns in reruns of the same deck outside the
project, put the edge of start-up at about 473 Ohm at tt and 614 Ohm at ss_cold_bcs, 0.90 of each
corner's own least loaded cut; the high end of the map stops first. As Rf falls the oscillation moves
up, to 2.2 to 3.1 GHz near the edge, out of the band in which the cut is taken.

The fault is not in signoff/vco.toml: it must fail spec:startup_ns, and the start-up bench is not
built, so it stays on the pending list with these figures.

### Where the best stands

The best of the attempts, sizes/vco_window_map_refined.toml, is better than trial 722 on every row
of the transient stage (trial 722 misses the band at 13 corners and the swing at all 15). Its block is
built: the bias cell on the pin reference, the PMOS followers' tail sink and the pair's copy in the
tuning amplifier ("The VCO"). The fourth attempt starts from it on the loop's new map, and its best is
the design in sizes/vco.toml ("The fourth attempt on the hardware's map").

`make size-compare` on the new space waits for a trial that meets every row; none has.

## The window's best on the hardware's map

The loop's map now holds M2's own gm to the target, the pair's current through it included ("The
constant-gm map"), which is what the block's bias and tuning amplifier do. The same sizes, attempt 16's
best with k 31.712 and ratio_top 2.687, through both stages of the loop. Run: `make window-runs`
on the tree of the commit that adds this section, its `hopline size --show` step, 8 workers. The
cheap stage finds no fault. The score is -0.0228, ff_cold_wcs the worst corner.

| corner | band (GHz) | least swing (mVpp) | most current (mA) | KVCO ratio | cm_ratio | least margin, row |
|---|---|---|---|---|---|---|
| tt | 1.289 to 1.996 | 418 | 3.59 | 1.72 | 7.8e-05 | band_pump_high_ghz +0.050 |
| tt_cold | 1.321 to 1.978 | 354 | 3.13 | 1.69 | 0.00012 | band_pump_high_ghz +0.041 |
| tt_hot | 1.252 to 2.021 | 496 | 4.67 | 1.62 | 0.00026 | band_pump_high_ghz +0.064 |
| ss_cold | 1.295 to 1.982 | 352 | 3.15 | 1.55 | 0.00038 | band_pump_high_ghz +0.043 |
| ss_hot | 1.268 to 2.032 | 404 | 4.94 | 1.6 | 0.00025 | band_pump_high_ghz +0.069 |
| ff_cold | 1.346 to 2.025 | 336 | 3.05 | 1.91 | 0.00033 | band_pump_high_ghz +0.066 |
| ff_hot | 1.278 to 2.054 | 457 | 4.48 | 1.53 | 0.00016 | band_pump_high_ghz +0.081 |
| ss_cold_bcs | 1.398 to 2.148 | 323 | 3.16 | 1.65 | 0.00015 | band_pump_low_ghz +0.068 |
| ss_hot_bcs | 1.355 to 2.183 | 374 | 4.97 | 1.56 | 0.00018 | band_pump_low_ghz +0.097 |
| ff_cold_wcs | 1.245 to 1.857 | 367 | 3.00 | 1000 | 0.00015 | band_pump_high_ghz -0.023 |
| ff_hot_wcs | 1.192 to 1.906 | 482 | 4.39 | 1.47 | 0.00019 | band_pump_high_ghz +0.003 |
| sf_cold | 1.328 to 2.006 | 350 | 3.14 | 1.85 | 0.0006 | band_pump_high_ghz +0.056 |
| sf_hot | 1.272 to 2.056 | 494 | 4.80 | 1.57 | 0.00026 | band_pump_high_ghz +0.082 |
| fs_cold | 1.307 to 1.955 | 354 | 3.08 | 1.72 | 0.00023 | band_pump_high_ghz +0.029 |
| fs_hot | 1.236 to 1.991 | 486 | 4.54 | 1.47 | 0.00012 | band_pump_high_ghz +0.048 |

The pump band equals the band at every corner, since the map is held outside 0.3 to 0.9 V. Fourteen
corners meet every row of the transient stage. ff_cold_wcs tops out at 1.857 GHz, 2.3% short of 1.9
GHz, so its band rows and its KVCO ratio (1000) miss. Each corner spans 1.49 to 1.62 (top over bottom)
where the old map gave 1.40 to 1.48 (the architecture, section 14), and the least top over the greatest
bottom is 1.857 GHz (ff_cold_wcs) over 1.398 GHz (ss_cold_bcs), 1.328, over the 1.267 that the band
needs: the band fits at every corner once every frequency moves up by 2.3 to 7.3%, which k does in the
next issue's fourth attempt. With the
held-tone rule of hopline.trace the largest cm_ratio is 0.0006 (sf_cold), where the old rule read up to
0.10 at ss_hot_bcs on the old map. The least swing is 323 mVpp (ss_cold_bcs) and the most current 4.97
mA (ss_hot_bcs).

| map, same sizes | corners meeting every row | least top / greatest bottom | least swing (mVpp) | most current (mA) |
|---|---|---|---|---|
| the tuning source's current (attempt 16, "The window attempts") | 12 | 1.881 / 1.516 = 1.241 | 327 | 5.30 |
| M2's own gm, with cm_ratio's held-tone rule | 14 | 1.857 / 1.398 = 1.328 | 323 | 4.97 |

## The fourth attempt on the hardware's map

Attempt 17, `make size-hardware WORKERS=6`: Nelder-Mead from the window attempts' best
(sizes/vco_window_map_refined.toml, trial 0 of sizes/vco_hardware.space.toml, seed 19) on the loop's
map of M2's own gm, over k, ratio_top, k_load, the tank cap and the pair's width and length, in at
most 30 evaluations. Each range's low end sits at about 0.6 of its start, so that the first simplex
moves each value by about 2%. It ran on the tree of the commit that adds this section, 6 workers beside
two other runs, 41 min 27 s.

| attempt | seed | evaluations | workers | time | past the cheap stage | best | scores from trial 0 |
|---|---|---|---|---|---|---|---|
| 17 | 19 | 1 trial, then 30 | 6 | 41 min 27 s | 31 | evaluation 29, score +0.0081 | -0.0228 at trial 0, -0.1292 to +0.0081 over the refinement, four evaluations above 0 |

The best is sizes/vco_hardware.toml, written by the refinement's `--write` into a copy of the window
attempts' best. It moves five values:

| variable | window attempts' best | attempt 17's best |
|---|---|---|
| k | 31.712 | 32.428 |
| ratio_top | 2.687 | 2.777 |
| k_load | 15.828 | 15.857 |
| tank cap | 8.47 um square | 8.03 um square |
| cross-coupled pair | 30.33 um / 0.52 um, 3 fingers | 30.0 um / 0.52 um, 3 fingers |

`hopline size --show sizes/vco_hardware.toml` (7 workers, 1 min 20 s). The cheap stage finds no
fault. Every corner meets every row of the transient stage, so the score is positive for the first
time, +0.0081 at ff_cold_wcs.

| corner | band (GHz) | least swing (mVpp) | most current (mA) | KVCO ratio | cm_ratio | cm_decay_ns, cheap stage | least margin, row |
|---|---|---|---|---|---|---|---|
| tt | 1.314 to 2.060 | 431 | 3.88 | 1.88 | 0.00021 | 9.7 | band_pump_high_ghz +0.084 |
| tt_cold | 1.347 to 2.040 | 365 | 3.39 | 1.83 | 0.00063 | 10.6 | band_pump_high_ghz +0.074 |
| tt_hot | 1.277 to 2.091 | 509 | 5.10 | 1.55 | 0.00017 | 8.8 | band_pump_high_ghz +0.100 |
| ss_cold | 1.322 to 2.052 | 363 | 3.42 | 1.69 | 0.00068 | 9.4 | band_pump_high_ghz +0.080 |
| ss_hot | 1.294 to 2.102 | 333 | 5.40 | 1.53 | 0.00032 | 11.8 | band_pump_high_ghz +0.106 |
| ff_cold | 1.372 to 2.087 | 346 | 3.29 | 1.77 | 0.00013 | 11.0 | band_pump_low_ghz +0.085 |
| ff_hot | 1.302 to 2.124 | 468 | 4.88 | 1.47 | 0.00017 | 8.4 | band_pump_high_ghz +0.118 |
| ss_cold_bcs | 1.426 to 2.221 | 332 | 3.43 | 1.80 | 0.00045 | 8.7 | band_pump_low_ghz +0.049 |
| ss_hot_bcs | 1.381 to 2.256 | 303 | 5.43 | 1.48 | 0.00056 | 7.2 | swing_mvpp +0.020 |
| ff_cold_wcs | 1.270 to 1.915 | 378 | 3.24 | 1.69 | 0.00044 | 13.6 | band_pump_high_ghz +0.008 |
| ff_hot_wcs | 1.216 to 1.972 | 495 | 4.80 | 1.41 | 0.00023 | 21.5 | band_pump_high_ghz +0.038 |
| sf_cold | 1.354 to 2.071 | 360 | 3.40 | 1.78 | 0.00014 | 9.9 | band_pump_high_ghz +0.090 |
| sf_hot | 1.298 to 2.126 | 467 | 5.23 | 1.68 | 0.00034 | 9.0 | band_pump_high_ghz +0.119 |
| fs_cold | 1.332 to 2.016 | 364 | 3.33 | 1.89 | 0.00054 | 11.4 | band_pump_high_ghz +0.061 |
| fs_hot | 1.260 to 2.060 | 498 | 4.95 | 1.55 | 0.00029 | 8.8 | band_pump_high_ghz +0.084 |

The pump band equals the band at every corner. The margin in the last column is the score's, each
row's normalised margin times its weight (the swing's weight is 2). Each row's least margin over the
fifteen corners, unweighted:

| row | figure | corner | margin |
|---|---|---|---|
| band_low_ghz, band_pump_low_ghz | 1.426 GHz | ss_cold_bcs | +4.9% |
| band_high_ghz, band_pump_high_ghz | 1.915 GHz | ff_cold_wcs | +0.8% |
| swing_mvpp | 303 mVpp | ss_hot_bcs | +1.0% |
| core_current_ma | 5.43 mA | ss_hot_bcs | +32.1% |
| kvco_ratio | 1.89 | fs_cold | +37.0% |
| cm_ratio | 0.00068 | ss_cold | +99.3% |
| cm_decay_ns | 21.5 ns | ff_hot_wcs | +28.3% |

A higher k and a smaller tank cap move every frequency up, by 2.6% (ss_hot_bcs's top) to 3.6%
(ff_hot_wcs's bottom) against the window attempts' best on the same map, and the wider ratio_top
widens each corner's span to 1.51 to 1.62. The band's top at ff_cold_wcs and the swing at ss_hot_bcs,
where the load leaves saturation at the top of the map, hold about 1% each, and the S14d margins for
the refit after extraction (2% on the band's edges, 10% on the swing) are not met. The better of the
two designs on the same map is attempt 17's (+0.0081 against -0.0228), so it goes into sizes/vco.toml,
with its bias and tuning amplifier refitted to its map and two changes for the block's swing ("The VCO",
section "The block of the fourth attempt").

### The earlier attempts on the pending list

Until attempt 17 the pending list carried the history of each band row in its reason. It moves here,
as the list gave it, for trial 722, the block that sign-off measured then:
- On the schematic the tuning bench failed at every corner: points still settling by 1% or more across
  their window (up to 2.5% at tt, Vtune 0.1 V), and no oscillation at the bottom of ss_cold,
  ss_cold_bcs and ss_hot. The unsettled curve's lowest frequency was highest at ss_cold_bcs, 1.624
  GHz, its highest frequency lowest at ff_hot_wcs, 1.629 GHz, and its swing least at ss_hot, 9 mVpp; the KVCO
  ratio read 1000.
- In the loop, trial 722 reached 1.521 GHz at ss_cold_bcs for the band's bottom and 1.587 GHz at
  ff_hot_wcs for its top, 20 mVpp at ss_cold, and a KVCO ratio of 1000 at 13 corners. The best with
  the pin and the varactors (attempt 10, trial 280) reached 1.558 GHz at ff_cold, 1.737 GHz and 96
  mVpp at ss_cold, and 1000 at every corner that oscillates, whose bands stop inside 1.5 to 1.9 GHz.
  The band was out of reach after attempts 9 to 11 ("The band over corners").
- The window attempts' best (attempt 16) started the band at 1.516 GHz at ss_hot_bcs and 1.510 GHz at
  ss_cold_bcs and ended it at 1.881 GHz at ff_cold_wcs on the old map, with a swing of at least 327
  mVpp (ss_hot_bcs), and a KVCO ratio of 1000 at ss_cold_bcs, ss_hot_bcs and ff_cold_wcs and 1.38 to
  1.79 elsewhere; out of reach after attempts 12 to 16 ("The window attempts"). On the loop's map of
  M2's own gm it missed ff_cold_wcs's top alone ("The window's best on the hardware's map").
- On trial 722's block the common mode fell tenfold in 34.7 ns (ff_hot, Vtune 0.1 V) to 57.0 ns
  (ss_cold, Vtune 0.1 V), and at six points of ff_cold, ff_cold_wcs, ff_hot and fs_cold the untied kick
  printed 1000, since the differential mode grew out of the solver's rounding first.
