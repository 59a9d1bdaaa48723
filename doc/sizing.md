# The sizing loop

`hopline size` sizes the core and its buffers over all fifteen corners of the specification. An
Optuna study (multivariate TPE, fixed seed, a journal file under build/size/ so that a stopped run
resumes) draws each trial from sizes/vco.space.toml. A cheap stage judges every corner from DC sweeps
and the modes' roots and prunes the trial on any fault. Only a trial that passes it at every corner
runs the transient stage, one transient a corner, which the score judges against the rows. Nelder-Mead
can refine the best trial, and `--write` puts the best into sizes/vco.toml.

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
| tank cap side | 5 to 30 um, square | |
| midpoint rppd length | 0.5 to 8 um, 4 um wide | |
| follower type | PMOS in its own n-well, or NMOS | the tail's and mirror's type; VBB 0 V for PMOS, 1.2 V for NMOS |
| follower W, L, finger width | 20 to 150 um, 0.13 to 0.3 um, 2 to 6 um | |
| tail W, finger width | 40 to 250 um, 2 to 6 um, L 0.5 um | the tail mirror's diode, one tail finger |
| tail current | 0.5 to 3 mA | |
| coupling cap side | 10 to 25 um, square | |
| tuning map, k and ratio_top | 4 to 40, 1.5 to 8 | each corner's VCTRL at each Vtune |

Widths and lengths are rounded to 10 nm and the map's figures to three decimals before a trial is
judged, so that the sizes written are the sizes judged.

## The constant-gm map

The bias cell will hold gm against an rppd, so the benches bias the core the same way with ideal
sources. At each corner M2's gm is ratio(Vtune) k / R and M1's is k_load / R, with R the reference
rppd's resistance at that corner (1 um x 20 um, about 5.2 kOhm at tt). The ratio is 1 at Vtune 0.3 V
and ratio_top at 0.9 V, linear between and held outside, so Vtune 0.1 and 1.1 V give the currents of
0.3 and 0.9 V. A sweep of the load current finds the one that gives M1 its gm; a sweep of VCTRL from
0.2 to 1.2 V in 5 mV steps then finds each Vtune's VCTRL, on the rising part of M2's gm. A target
that the sweep cannot reach fails the corner.

## The cheap stage

Each corner gets the two sweeps (about 0.2 s each) and, at both ends of the map, the operating point
interpolated from the VCTRL sweep and `hopline modes`' roots ("The oscillation modes of the core").
A corner fails on any of these.

- No growing differential pair, or more than one.
- A common-mode root that does not decay.
- A device with VDS - VDSAT at or below zero (M1, M2, load, tuning source, follower, tail).
- The predicted frequency at the map's high end under the band's 1.9 GHz. The settled oscillation
  runs below the small-signal frequency, so such a corner cannot reach 1.9 GHz.
- The predicted frequency at the map's low end over 1.15 times 1.5 GHz, allowing for the settled
  oscillation's 3 to 13% below it.

A pruned trial reports its shortfall to the sampler: the sum over corners and ends of each check's
miss, normalised (the differential pair's damping and the common mode's growth in 1/ns, saturation
in 0.1 V, frequency by the band edge), so that a near miss ranks above a wide one.

## The transient stage and the score

One transient a corner, benches/size_tran.sp, starts from `.ic` on XP and XN at the first point's
operating point with 40 mV differential, and steps VCTRL through Vtune 0.1, 0.45, 0.6, 0.75 and 1.1 V:
100 ns at the first point, as design review R21 asks, and 30 ns at each later one, with 1 ns ramps.
The last 20 ns of each point go through hopline.trace for f0, the smaller of the core's and the
outputs' swing, the core current and the common-mode ratio. The curve goes to hopline.band for each
corner's band over both Vtune ranges and its KVCO ratio. Five points under-report the KVCO ratio
against sign-off's 0.05 V grid (design review R5), so the loop's ratio is a screen only.

Each row gives a margin, (limit - figure) / limit for a maximum and (figure - limit) / limit for a
minimum, times its weight in the space file (all 1). The rows are band_pump_low_ghz,
band_pump_high_ghz, band_low_ghz, band_high_ghz, swing_mvpp, core_current_ma, kvco_ratio and
cm_ratio, with the limits read from the rows. A corner that does not oscillate at some point gets -1.
The score is the worst corner's least margin; a trial meets every row when it is 0 or more.

A run that fails or prints no figure fails the trial (Optuna's FAIL), never a score.
