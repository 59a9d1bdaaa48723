# The gyrator's small-signal model and its operating point

`hopline/model.py` holds the gyrator paper's model (section II): Table I's coefficients, Zin(s) by
(1), Re(Zin) and Im(Zin) by (4) and (5), test (6) (Re(Zin) < 0 with Im(Zin) > 0), the frequency
ranges where (6) holds, and the equivalent series L = Im/omega and R = Re. Equation (2) of the paper
prints the denominator's real part as b0 + b2 omega^2; with s = j omega it is b0 - b2 omega^2, as (4)
and (5) have it, and the code follows (4) and (5).

## The small-signal circuit

The architecture's section 4 gives Fig. 2 as nodes X (gate of M1, source of M2), Y (drain of M1)
and Z (gate of M2), VSS and VDDC at AC ground. tests/test_model.py solves that circuit by its nodal
matrix at several frequencies and fits each coefficient from its determinant and cofactor; Table I
agrees with both to 1e-9, with gm1 unequal to gm2 and gout1 unequal to gout2, and with the two
devices swapped.

## From the operating point to the model

`hopline/op.py` runs benches/gyrator_op.sp (the cell netlist made from the sizes file by hopline.netlist, biased as the paper
does with ideal current sources of the sizes file's bias currents) at a corner of the limits file,
and reads each device's figures from PSP (`@n.xdut.xm1.nsg13_lv_nmos[gm]` and the like). PSP gives
its intrinsic capacitances (cgs, cgd, cgb, cdb, csb; cgg = cgs + cgd + cgb), its overlap
capacitances (cgsol, cgdol) and its junctions (cjd, cjs) apart, each for the whole device over all
its fingers. They are placed where Fig. 2 puts each terminal:

| model | M1 (source and bulk at VSS) | M2 (drain at VDDC, bulk at VSS) |
|---|---|---|
| gm | gm1 = gm | gm2 = gm |
| gout | gout1 = gds | gout2 = gds + gmb |
| Cin | X to ground: cgs + cgsol + cgb | Z to X: cgs + cgsol |
| Cgd | X to Y: cgd + cgdol | Z to ground: cgd + cgdol + cgb |
| Cout | Y to ground: cdb + cjd | X to ground: csb + cjs |
| Rf | rf_ohm, read from a copy of Rf with 0.1 V across it at the same corner | |

Assumptions:
- The paper takes Cin, Cout and Cgd equal for both devices; the model uses the mean of M1's and
  M2's. The per-device values are printed beside them (M1's Cin is 12% above M2's at tt, its Cgd
  14% below, its Cout 17% below).
- The paper ties each bulk to its source. Here M2's bulk is at VSS, so its body transconductance
  draws gmb v(X) from X: it is folded into gout2, which more than doubles it (919 uS against a gds
  of 359 uS at tt).
- PSP's transcapacitances (cdg unequal to cgd) and the gate resistance are left out, as the paper
  leaves them out.

## Runs

`make gyrator-op` (`hopline model` at tt, ss_cold and ss_cold_bcs), run on 2026-12-24 with the
first sizes, now kept in sizes/gyrator_first.toml, which `make gyrator-op` reads (M1 = M2 = 120 um /
0.13 um, 24 fingers, Rf an rppd of 0.5 um x 15 um, 0.35 mA in each device):

| figure | tt | ss_cold_bcs (ss, R and C 10% low, -40 C) |
|---|---|---|
| gm1, gm2 (mS) | 6.716, 6.734 | 7.623, 7.210 |
| gout1, gout2 (uS) | 281.6, 919.3 | 228.1, 936.8 |
| Cin, Cout, Cgd (fF) | 68.20, 23.14, 49.73 | 73.96, 24.09, 48.40 |
| Rf (Ohm) | 7757.2 | 6938.6 |
| Zin(0) = a0/b0 (Ohm) | 5.944 | 4.015 |
| band where (6) holds (GHz) | 0.415 to 1.149 | 0.361 to 1.370 |
| least Re(Zin) in the band | -22.78 Ohm at 0.976 GHz | -43.09 Ohm at 1.191 GHz |
| series L there (nH) | 20.86 | 20.71 |

The scan runs from 0.1 to 20 GHz on 4001 points spaced evenly in log f; band edges are
interpolated between points.

The band of these first sizes lies below the specification's 1.5 to 1.9 GHz, at both corners: the
large overlap capacitance of 120 um devices (cgdol alone is 46 fF for M1) pulls the inductive range
down. The sizing loop (plan:step:sizing_loop) has to move it; nothing here claims an oscillator.

## Cross-checks

- A hand calculation of Zin(0) = a0/b0, its numbers written out in tests/test_model.py.
- ngspice's own AC of the same cell at tt against the model from the operating point, in
  tests/test_op.py (test_model_against_ngspice_ac_at_two_points, run on 2026-12-24):

  | f | model | ngspice AC |
  |---|---|---|
  | 1 GHz | -22.53 + j137.57 Ohm | -19.07 + j129.53 Ohm |
  | 2 GHz | 213.15 - j54.59 Ohm | 215.33 - j53.76 Ohm |

  The test holds the signs equal and the values within 25%. The model-against-AC study over Rf and
  frequency is step 2 (plan:step:model_vs_ac_sweep), not built yet.
