# The gyrator's small-signal model and its operating point

`hopline/model.py` holds the gyrator paper's model (section II) with each device's own
capacitances: the coefficients of Zin(s) = (a2 s^2 + a1 s + a0) / (b3 s^3 + b2 s^2 + b1 s + b0),
Zin by (1), Re(Zin) and Im(Zin) by (4) and (5), test (6) (Re(Zin) < 0 with Im(Zin) > 0), the
frequency ranges where (6) holds, and the equivalent series L = Im/omega and R = Re. Equation (2) of
the paper prints the denominator's real part as b0 + b2 omega^2; with s = j omega it is
b0 - b2 omega^2, as (4) and (5) have it, and the code follows (4) and (5).

## The small-signal circuit

The architecture's section 4 gives Fig. 2 as nodes X (gate of M1, source of M2), Y (drain of M1)
and Z (gate of M2), VSS and VDDC at AC ground. The paper's Table I takes Cin, Cout and Cgd equal for
the two devices. Here each device keeps its own:

| element | M1 | M2 |
|---|---|---|
| Cin | Cin1, X to ground | Cin2, Z to X |
| Cgd | Cgd1, X to Y | Cgd2, Z to ground |
| Cout | Cout1, Y to ground | Cout2, X to ground |
| gm, gout | gm1 vX drawn from Y, gout1 Y to ground | gm2 (vZ - vX) into X, gout2 X to ground |

Rf joins Y and Z. `hopline/model_derive.py` writes the circuit's nodal matrix in sympy, takes Zin
as the cofactor of X over the determinant, both multiplied by Rf as Table I is (a0 = gout1), and
writes the seven coefficients into hopline/model_coefficients.py (`make model-coefficients`).
sympy is the project's dev extra, pinned, since tests/test_model.py compares the committed file
with what the script writes. With the two devices equal the coefficients reduce to Table I's: the
test holds all seven equal in rational arithmetic at unequal gm1, gm2, gout1 and gout2, and
symbolically for every value.

tests/test_model.py also solves the circuit by its nodal matrix, written out apart from the script,
at several frequencies and fits each coefficient from its determinant and cofactor. The model agrees
with both to 1e-9 at 40 random parameter sets with unequal devices, with gm and gout swapped between
the devices, and with their capacitances swapped. That swap moves the test's own set's Zin by more
than 1% at each frequency from 0.3 to 7 GHz. Far above the band, where Rf is open beside the
capacitors, b3/a2 is the capacitance seen at X: Cin1 + Cout2, Cgd1 in series with Cout1, and Cin2 in
series with Cgd2. The test writes that sum out in numbers for both orders of the capacitances.

## From the operating point to the model

`hopline/op.py` runs benches/gyrator_op.sp (the cell netlist made from the sizes file by hopline.netlist, biased as the paper
does with ideal current sources of the sizes file's bias currents) at a corner of the limits file,
and reads each device's figures from PSP (`@n.xdut.xm1.nsg13_lv_nmos[gm]` and the like). PSP gives
its intrinsic capacitances (cgs, cgd, cgb, cdb, csb; cgg = cgs + cgd + cgb), its overlap
capacitances (cgsol, cgdol) and its junctions (cjd, cjs) apart, each for the whole device over all
its fingers. The bench prints the rest of the intrinsic charge matrix too (cdd, cdg, cds, cgg and
the others), which the model leaves out and `hopline compare` uses. The figures are placed where
Fig. 2 puts each terminal:

| model | M1 (source and bulk at VSS) | M2, bulk at VSS | M2 in an isolbox, bulk on X |
|---|---|---|---|
| gm | gm1 = gm | gm2 = gm | gm2 = gm |
| gout | gout1 = gds | gout2 = gds + gmb | gout2 = gds |
| Cin | Cin1 = cgs + cgsol + cgb | Cin2 = cgs + cgsol | Cin2 = cgs + cgsol + cgb |
| Cgd | Cgd1 = cgd + cgdol | Cgd2 = cgd + cgdol + cgb | Cgd2 = cgd + cgdol |
| Cout | Cout1 = cdb + cjd | Cout2 = csb + cjs | Cout2 = cdb + cjd + the isolbox's junction |
| Rf | rf_ohm, read from a copy of Rf with 0.1 V across it at the same corner | | |

Where the sizes hold an isolbox, the bench also reads the isolbox's p-well to n-well diodes
(`@d.xdut.xiso.xdpwdnw.dinner[cd]` and its five siblings) and their sum hangs on X.

Assumptions:
- The paper ties each bulk to its source. With M2's bulk at VSS its body transconductance draws
  gmb v(X) from X: it is folded into gout2, which more than doubles it (919 uS against a gds of 359
  uS at tt, first sizes).
- PSP's transcapacitances (cdg unequal to cgd) and the gate resistance are left out, as the paper
  leaves them out. `hopline model` prints the two that matter most, M1's cdg beside its cgd and M2's
  csg beside its cgs. Where M1 is long and near its own transit frequency, as at the core's sizes,
  this is what the model misses (below).

## Runs

| run | command, on the tree of commit 8c7fec7 | sizes |
|---|---|---|
| I | `make gyrator-op` (`hopline model` at tt, ss_cold and ss_cold_bcs) | first (sizes/gyrator_first.toml: M1 = M2 = 120 um / 0.13 um, 24 fingers, Rf an rppd of 0.5 um x 15 um, 0.35 mA in each device) |
| J | `hopline model --sizes sizes/vco.toml` at tt, ss_cold_bcs and ff_hot | core (sizes/vco.toml: M1 77.94 um / 0.7 um, M2 69.08 um / 0.15 um, Rf 1 um x 6.17 um, 0.25 mA in M1, 0.5 mA in M2) |
| K | `hopline model --sizes sizes/vco_window_map_refined.toml --corner tt` | the window attempts' best, M2 in an isolbox |

| figure | first, tt | first, ss_cold_bcs | core, tt | core, ss_cold_bcs | core, ff_hot |
|---|---|---|---|---|---|
| gm1, gm2 (mS) | 6.716, 6.734 | 7.623, 7.210 | 3.418, 6.847 | 4.148, 7.558 | 2.634, 6.130 |
| gout1, gout2 (uS) | 281.6, 919.3 | 228.1, 936.8 | 94.9, 1008.3 | 91.1, 1036.3 | 97.8, 945.2 |
| Cin1, Cin2 (fF) | 71.94, 64.46 | 75.31, 72.60 | 319.78, 49.38 | 318.15, 55.08 | 331.95, 45.57 |
| Cgd1, Cgd2 (fF) | 45.96, 53.50 | 44.10, 52.70 | 30.15, 31.55 | 28.90, 30.86 | 31.62, 31.89 |
| Cout1, Cout2 (fF) | 21.05, 25.24 | 21.74, 26.44 | 25.58, 15.90 | 25.36, 16.64 | 27.48, 15.70 |
| M1's cdg against its cgd (fF) | 4.10, -0.03 | 6.00, -0.04 | 92.62, 0.24 | 93.19, 0.17 | 96.71, 0.43 |
| Rf (Ohm) | 7757.2 | 6938.6 | 1655.2 | 1487.4 | 1519.4 |
| Zin(0) = a0/b0 (Ohm) | 5.944 | 4.015 | 3.929 | 2.836 | 5.811 |
| band where (6) holds (GHz) | 0.444 to 1.151 | 0.381 to 1.380 | 1.227 to 1.776 | 1.050 to 2.432 | none |
| least Re(Zin) in the band (Ohm) | -17.94 at 0.972 GHz | -36.15 at 1.192 GHz | -1.25 at 1.572 GHz | -7.92 at 2.138 GHz | |
| series L there (nH) | 19.18 | 19.09 | 10.20 | 10.73 | |

At ff_hot the model's least Re(Zin) is +2.06 Ohm (at 20 GHz, the scan's end). The scan runs from
0.1 to 20 GHz on 4001 points spaced evenly in log f; band edges are interpolated between points. In
the isolbox (run K, tt) the model's band is 1.353 to 2.067 GHz, with M1's cdg at 64.57 fF against a
cgd of 0.21 fF.

The band of the first sizes lies below the specification's 1.5 to 1.9 GHz, at both corners: the
large overlap capacitance of 120 um devices (cgdol alone is 46 fF for M1) pulls the inductive range
down. With the mean capacitances, earlier runs of `make gyrator-op` gave 0.415 to 1.149 GHz at tt
and 0.361 to 1.370 GHz at ss_cold_bcs. Nothing here claims an oscillator; the core's figures are the gyrator bench's, with
the paper's ideal bias.

## Cross-checks

- A hand calculation of Zin(0) = a0/b0, and one of b3/a2 far above the band, their numbers written
  out in tests/test_model.py.
- ngspice's own AC of the same cell at tt against the model from the operating point, in
  tests/test_op.py (test_model_against_ngspice_ac_at_two_points). The test holds the signs equal
  and the values within 25%. The values below were read from the test's two runs by a script
  outside the project, on the tree of commit c4047ea:

  | sizes | f | model | with the mean capacitances | ngspice AC |
  |---|---|---|---|---|
  | first | 1 GHz | -17.71 + j126.81 Ohm | -22.53 + j137.57 Ohm | -19.07 + j129.53 Ohm |
  | first | 2 GHz | 216.72 - j52.91 Ohm | 213.15 - j54.59 Ohm | 215.33 - j53.76 Ohm |
  | core | 1 GHz | 1.20 + j45.86 Ohm | 9.45 + j99.29 Ohm | -5.78 + j41.51 Ohm |
  | core | 2 GHz | 9.13 + j205.04 Ohm | 376.64 + j320.02 Ohm | -93.57 + j136.19 Ohm |
  | isolbox | 1 GHz | 1.80 + j46.43 Ohm | -5.03 + j91.28 Ohm | -3.29 + j43.84 Ohm |
  | isolbox | 2 GHz | -1.18 + j176.27 Ohm | 113.05 + j593.54 Ohm | -61.14 + j143.09 Ohm |

  The first sizes pass. At the core's sizes and in the isolbox the model gives Re(Zin) the wrong
  sign at 1 GHz, and these two cases stand as listed misses. Each device's own capacitances bring
  the error at the core's 1 GHz point from 1.43 to 0.20; the rest is M1's transcapacitance. A nodal
  solve with PSP's whole charge matrix (`hopline.compare.zin_charges`) comes within 5% of the AC at
  both points of both (tests/test_compare.py). "The gyrator's model against an ngspice AC sweep"
  sets the model against the AC over Rf, M1's current and three corners at both sizes.
