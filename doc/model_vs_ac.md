# The gyrator's model against an ngspice AC sweep

`hopline compare` sets the gyrator paper's small-signal model (Fig. 2 with each device's own Cin,
Cout and Cgd, (1), test (6)) beside an ngspice AC sweep of the same cell at the same operating
point, to find where the sizing loop can lean on the model. It follows the paper's section III: Rf
swept at the sizes file's two bias currents, then M1's current moved with Rf and M2's current fixed,
so that gm1 differs from gm2.

## Method

The AC bench (benches/gyrator_ac.sp) biases the cell as the operating-point bench does, with ideal
currents into Y and out of X, drives 1 A of AC current into X and reads v(X), which is then Zin in
Ohm. The model is evaluated from the operating point of the schematic cell at the same corner,
sizes and currents (`hopline.op`, as `hopline model` does).

The measure is the relative complex error |Zm - Zs| / |Zs|, with Zm the model's Zin and Zs
ngspice's. It stays finite where Re or Im of Zs crosses zero, which a ratio of real parts would
not. Every point above 0.20 is printed. Points where (6), Re(Zin) < 0 with Im(Zin) > 0, holds in
one of the two and not in the other are printed apart.

Two more solves of the same operating point stand beside the model in each case:

| column | Zin from |
|---|---|
| shared | Fig. 2 with Cin, Cout and Cgd each the mean of M1's and M2's, as the paper's Table I takes the two devices equal (the model that this study's earlier runs used) |
| charges | a nodal solve of the gyrator with PSP's whole intrinsic charge matrix of each device, its transcapacitances included, and the overlaps and junctions (`hopline.compare.zin_charges`, built on `hopline.modes`) |

Rf is set by the rppd's drawn length, with its width and b kept. The length for each named value is
found at tt from two probe lengths, since an rppd is affine in its length. At the other corners the
same drawn length gives the resistance that corner gives, printed as Rf_run.

| study | cases | sweep |
|---|---|---|
| Rf swept | Rf 1, 2, 4, 6, 8 and 10 kOhm at the sizes file's currents | 0.5 to 5 GHz, 46 points |
| M1's current | Rf 4 kOhm, M2 at its current, M1 at 0.7, 1.0 and 1.3 times M2's | 0.5 to 5 GHz, 46 points |
| corners | tt, ss_cold_bcs, ff_hot on the schematic cell; tt on the extracted cell | |
| band search | equal currents 0.2 to 2.0 mA in 0.1 mA steps, Rf 1 to 20 kOhm in 1 kOhm steps, at tt, ss_cold_bcs and ff_hot | 0.1 to 5 GHz, 491 points |

The extracted cell is the flat netlist that `signoff extract signoff/vco.toml gyrator` writes from
the layout of the sizes, with one device a finger and the wiring's R and C. For the other values of
Rf only the rppd's length in that netlist is changed, so the wiring parasitics stay those of the
drawn resistor. Its Rf_run is read from an rppd probe with postsim=1, as the extracted rppd has it.
The model beside it stays the schematic's, so the difference is what the layout adds.

## Runs

Two sizes are compared. The first sizes (sizes/gyrator_first.toml: M1 = M2 = 120 um / 0.13 um, 24
fingers, Rf rppd 0.5 um x 15 um, 0.35 mA in each device) have two devices within 12% of each other.
The core's sizes (sizes/vco.toml, the sizing loop's trial 722: M1 77.94 um / 0.7 um, M2 69.08 um /
0.15 um, Rf rppd 1 um x 6.17 um, 0.25 mA in M1 and 0.5 mA in M2) have M1's Cin six times M2's.

| run | sizes | command, on the tree of commit c4047ea |
|---|---|---|
| E | core | `make compare WORKERS=8`: its first command, `hopline compare --workers 8 --plots doc/model_vs_ac/core`, and its second, `hopline compare --band-search --workers 8` |
| F | first | the gyrator's netlist from sizes/gyrator_first.toml (hopline.netlist's gyrator()) in build/cells, `make gds SIZES=sizes/gyrator_first.toml`, `signoff extract signoff/vco.toml gyrator`, then `hopline compare --sizes sizes/gyrator_first.toml --extracted build/compare/first_gyrator.spice --workers 8 --plots doc/model_vs_ac` |
| G | first | `hopline compare --band-search --sizes sizes/gyrator_first.toml --workers 8` |
| H | first | run F on the extracted cell without its wiring C, without its wiring R (each set to 1 mOhm), and without both, made as `make compare-parasitics` makes them |
| D | first | `hopline deck benches/finger_caps.sp --corner tt`, on the tree of commit 2eb6033 |

On this 8-core machine run E took 47 s (both commands with the extraction), F 5 s, G 39 s.

## At the first sizes

No point of any schematic case differs by more than 0.20 (run F). The worst error of each case
lies between 0.022 and 0.070; with the shared capacitances it was 0.050 to 0.136, and with the
whole charge matrix it is 0.007 to 0.062. The points above 0.20 per Rf and corner:

| Rf (kOhm) | tt | ss_cold_bcs | ff_hot | tt, extracted |
|---|---|---|---|---|
| 1 | 0 of 46 | 0 of 46 | 0 of 46 | 46 of 46 |
| 2 | 0 | 0 | 0 | 38 |
| 4 | 0 | 0 | 0 | 25 |
| 6 | 0 | 0 | 0 | 20 |
| 8 | 0 | 0 | 0 | 16 |
| 10 | 0 | 0 | 0 | 14 |
| 4, M1 at 0.245 / 0.35 / 0.455 mA | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 25 / 25 / 26 |

The worst point of each corner (run F):

| corner | case | f (GHz) | error |
|---|---|---|---|
| tt | Rf 10k | 1.20 | 0.043 |
| ss_cold_bcs | Rf 1k | 3.90 | 0.070 |
| ff_hot | Rf 10k | 1.10 | 0.032 |
| tt, extracted | Rf 4k, M1 at 0.245 mA | 1.80 | 1.026 |

The bands where (6) holds (run F, GHz):

| Rf (kOhm) | tt ngspice | tt model | ss_cold_bcs ngspice | ss_cold_bcs model | ff_hot ngspice | ff_hot model |
|---|---|---|---|---|---|---|
| 1 | none | none | none | none | none | none |
| 2 | 1.12 to 1.75 | 1.19 to 1.66 | 0.91 to 2.20 | 0.95 to 2.11 | none | none |
| 4 | 0.63 to 1.54 | 0.64 to 1.52 | 0.55 to 1.83 | 0.56 to 1.81 | none | none |
| 6 | 0.50 to 1.30 | 0.51 to 1.30 | 0.50 to 1.54 | 0.50 to 1.54 | 0.79 to 0.92 | none |
| 8 | 0.50 to 1.12 | 0.50 to 1.12 | 0.50 to 1.35 | 0.50 to 1.35 | 0.69 to 0.76 | none |
| 10 | 0.50 to 1.00 | 0.50 to 1.00 | 0.50 to 1.21 | 0.50 to 1.21 | none | none |
| 4, M1 at 0.245 mA | 0.54 to 1.47 | 0.55 to 1.46 | 0.50 to 1.74 | 0.50 to 1.73 | 0.86 to 1.03 | none |
| 4, M1 at 0.455 mA | 0.72 to 1.56 | 0.73 to 1.54 | 0.61 to 1.88 | 0.62 to 1.85 | none | none |

"0.50" is the start of the sweep. Where both find a band, the model's edges lie within 0.09 GHz of
ngspice's, most within 0.03 GHz, and the model's band lies inside ngspice's. (6) disagrees at 7
points on the schematic, each where ngspice holds it and the model does not, with ngspice's Re(Zin)
between -0.08 and -1.09 Ohm. The narrow bands at ff_hot, where ngspice's Re(Zin) at a sweep point
is never below -0.61 Ohm, are missed whole. With the shared capacitances the model erred the other
way: the earlier run of this study, at commit 2eb6033, found it holding (6) at 9 of 11 such points
where ngspice did not.

The plots show Re(Zin), Re(Zin) near zero and Im(Zin) against frequency, ngspice solid and the
model dashed, the band 1.5 to 1.9 GHz shaded (run F):

| | tt | ss_cold_bcs | ff_hot |
|---|---|---|---|
| Rf swept | ![](model_vs_ac/rf_tt.png) | ![](model_vs_ac/rf_ss_cold_bcs.png) | ![](model_vs_ac/rf_ff_hot.png) |
| M1's current | ![](model_vs_ac/m1_tt.png) | ![](model_vs_ac/m1_ss_cold_bcs.png) | ![](model_vs_ac/m1_ff_hot.png) |

### What makes them differ

- **Body effect.** M2's bulk is at VSS, so gmb loads X. The model folds it into gout2, which more
  than doubles gout2. Without it the model's Re(Zin) would be far too negative.
- **What Fig. 2 leaves out.** The rest, 2 to 7%, is what Fig. 2 has no element for. The charges
  column takes PSP's transcapacitances in and leaves 0.7 to 6.2%, growing with Rf to its most at
  10 kOhm, where the rppd is longest. The rppd's own capacitance to VSS is the likely part of that;
  an ideal resistor in its place was not run here.

The check of the AC bench itself, in tests/test_compare.py: at tt, 1 GHz, the first sizes, ngspice
gives -19.07 + 129.53j Ohm, and the three-node nodal solve that the test writes out term by term
from the operating point's gm, gds, gmb and capacitances gives -17.71 + 126.81j Ohm, 2.4% apart.
The model gives the same as that solve to 1e-9.

### Extracted cell

On the extracted cell at tt the model misses by up to 1.03 and most points above the band are over
0.20 (run F). The layout narrows the band from both ends: at Rf 4k from 0.63 to 1.54 GHz on the
schematic to 0.77 to 1.22 GHz, and at Rf 2k from 1.12 to 1.75 GHz to none.

Run H takes the parasitics apart (Rf swept at tt, the worst error against the model, and the band
where ngspice holds (6), GHz):

| Rf (kOhm) | extracted | without wiring C | without wiring R | without both | schematic |
|---|---|---|---|---|---|
| 1 | 0.759, none | 0.444, none | 0.705, none | 0.350, none | 0.041, none |
| 2 | 0.905, none | 0.560, none | 0.871, 0.85 to 1.51 | 0.488, 1.04 to 1.53 | 0.035, 1.12 to 1.75 |
| 4 | 0.994, 0.77 to 1.22 | 0.643, 0.92 to 1.27 | 0.967, 0.50 to 1.29 | 0.591, 0.57 to 1.36 | 0.032, 0.63 to 1.54 |
| 6 | 1.002, 0.61 to 1.03 | 0.664, 0.71 to 1.10 | 0.990, 0.50 to 1.08 | 0.619, 0.50 to 1.14 | 0.034, 0.50 to 1.30 |
| 8 | 0.980, 0.52 to 0.91 | 0.660, 0.61 to 0.94 | 0.975, 0.50 to 0.93 | 0.623, 0.50 to 1.00 | 0.038, 0.50 to 1.12 |
| 10 | 0.949, 0.50 to 0.81 | 0.639, 0.55 to 0.83 | 0.930, 0.50 to 0.83 | 0.609, 0.50 to 0.89 | 0.043, 0.50 to 1.00 |

- **Wiring resistance** raises the band's lower edge. In the extracted netlist of commit 2eb6033
  the X port reached the devices through about 10 Ohm (15.5 Ohm to the nearest tap, beside paths of
  43 and 85 Ohm),
  which adds to a Re(Zin) of only a few Ohm below the band. The core's layout must strap X wide,
  with via arrays.
- **Wiring capacitance** lowers the upper edge. Run F lists it by net pair: 21.2 fF on X (13.65 fF
  to VDDC, 7.54 fF to VSS), 14.9 fF from Y to VSS and 5.9 fF from Z to the supplies, against
  M1's Cin of 72 fF and Cout of 21 fF.
- **The devices of the extracted netlist** lower the upper edge most. Each finger is its own device
  with pre_layout=0, and the kit's model gives a one-finger device the whole outer fringe
  capacitance, where it divides it by the finger count for a 24-finger device. Run D, at M1's tt
  operating point: gate-drain overlap cgdol 45.99 fF as drawn in the schematic, 55.19 fF as 24
  extracted fingers (+20%); gate-source cgsol 52.11 against 59.43 fF; intrinsic cgs 12.42 against
  8.10 fF; gm unchanged. Without any wiring parasitic the band at Rf 4k still ends at 1.36 GHz
  instead of 1.54 GHz. Whether the per-finger fringe is physical or counted twice by this
  extraction was not settled here.

### Band search

Run G answers where a single bias, equal in M1 and M2, and one drawn Rf give (6) over the whole of
1.5 to 1.9 GHz on the schematic cell. Rf is named at tt; ss_cold_bcs has 0.90 of it.

- **tt:** from 0.4 mA (Rf 2 kOhm only, 26 MHz to spare, and the model misses it), at 0.5 to
  0.6 mA with Rf 2 to 3 kOhm, up to Rf 6 kOhm from 1.5 mA.
- **ss_cold_bcs:** from 0.3 mA with Rf 2 to 3 kOhm, up to Rf 10 kOhm from 1.7 mA.
- **both:** the least current is 0.4 mA with Rf 2 kOhm. At 0.5 mA, Rf 2 kOhm holds with 276 MHz to
  spare at tt and 554 MHz at ss_cold_bcs, and Rf 3 kOhm with 58 and 418 MHz. Of the 64 cases that
  hold at both, the model holds 61; the three it misses have 26 MHz or less to spare at tt.
- **ff_hot:** nothing below 1.0 mA. From 1.0 mA Rf 3 kOhm holds at all three corners, with 80 MHz
  to spare at ff_hot, but ss_cold_bcs then has no headroom left.

The model never holds the band where ngspice does not, at any of the 1140 cases. The headroom left
for M1's load is VDDC - V(Y):

| current (mA) | 0.3 | 0.4 | 0.5 | 0.6 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|
| tt (V) | 0.330 | 0.299 | 0.273 | 0.251 | 0.212 | 0.195 | 0.179 |
| ss_cold_bcs (V) | 0.122 | 0.094 | 0.070 | 0.049 | 0.014 | -0.002 | -0.016 |

A negative headroom means the ideal load holds Y above VDDC, which no PMOS load can do. The
negative resistance left in the band is small everywhere. Over the cases that hold at tt and
ss_cold_bcs, the greatest Re(Zin) inside 1.5 to 1.9 GHz is -0.0 to -13.1 Ohm.

## At the core's sizes

At the core's sizes the model misses at most points (run E). M1 is 0.7 um long and runs at 0.25 mA
with a Cin of 320 fF, so it works near its own transit frequency (gm1 / (2 pi Cin1) = 1.7 GHz at
tt). PSP then gives it a drain-to-gate transcapacitance cdg of 92.62 fF against a gate-to-drain cgd
of 0.24 fF (tt; "The gyrator's small-signal model and its operating point", run J). The difference is a charge that the gate draws from the
drain, a lag on gm1 of about cdg / gm1 = 27 ps, and Fig. 2 has no element for it. tests/test_compare.py
holds the charges solve within 5% of the AC bench at tt from 1 to 2 GHz at the core's sizes and
with M2 in the isolbox. The charges
column, which holds it, stays within 0.20 at every point up to Rf 4 kOhm.

The points above 0.20 per Rf and corner, the model's first, then with the shared capacitances, then
with the whole charge matrix (run E):

| Rf (kOhm) | tt | ss_cold_bcs | ff_hot | tt, extracted |
|---|---|---|---|---|
| 1 | 41 / 46 / 0 of 46 | 39 / 46 / 0 | 43 / 46 / 0 | 36 / 46 / 46 |
| 2 | 31 / 46 / 0 | 33 / 46 / 0 | 33 / 46 / 0 | 30 / 46 / 46 |
| 4 | 19 / 46 / 0 | 21 / 46 / 0 | 21 / 46 / 0 | 27 / 46 / 44 |
| 6 | 14 / 46 / 2 | 15 / 46 / 0 | 15 / 46 / 2 | 32 / 46 / 32 |
| 8 | 10 / 46 / 4 | 12 / 46 / 4 | 12 / 46 / 3 | 34 / 46 / 27 |
| 10 | 9 / 46 / 5 | 9 / 46 / 5 | 10 / 46 / 5 | 36 / 46 / 24 |
| 4, M1 at 0.35 / 0.5 / 0.65 mA | 19, 19, 18 / 46 / 0 | 20, 20, 20 / 46 / 0 | 20, 20, 19 / 46 / 0 | 35, 42, 42 / 46 / 46 |

The worst error of each schematic case is 1.45 to 14.8 for the model, 2.08 to 8.44 with the shared
capacitances and 0.047 to 0.452 with the whole charge matrix. The model's worst point of each case
lies within 0.16 GHz of ngspice's upper band edge. Where the charge matrix misses (Rf 6 kOhm and
up), what it leaves out grows with the rppd's length; it was not taken apart here.

The bands where (6) holds (run E, GHz):

| Rf (kOhm) | tt ngspice | tt model | ss_cold_bcs ngspice | ss_cold_bcs model | ff_hot ngspice | ff_hot model |
|---|---|---|---|---|---|---|
| 1 | 0.89 to 2.97 | none | 0.90 to 3.37 | none | 0.91 to 2.59 | none |
| 2 | 0.61 to 2.41 | 0.86 to 2.09 | 0.62 to 2.74 | 0.81 to 2.60 | 0.64 to 2.15 | none |
| 4 | 0.50 to 1.86 | 0.50 to 1.95 | 0.50 to 2.12 | 0.50 to 2.15 | 0.50 to 1.69 | 0.54 to 1.60 |
| 6 | 0.50 to 1.59 | 0.50 to 1.63 | 0.50 to 1.80 | 0.50 to 1.83 | 0.50 to 1.44 | 0.50 to 1.40 |
| 8 | 0.50 to 1.41 | 0.50 to 1.42 | 0.50 to 1.59 | 0.50 to 1.63 | 0.50 to 1.29 | 0.50 to 1.34 |
| 10 | 0.50 to 1.28 | 0.50 to 1.33 | 0.50 to 1.44 | 0.50 to 1.51 | 0.50 to 1.16 | 0.50 to 1.25 |
| 4, M1 at 0.35 mA | 0.50 to 1.97 | 0.50 to 2.01 | 0.50 to 2.23 | 0.50 to 2.25 | 0.50 to 1.80 | 0.55 to 1.85 |
| 4, M1 at 0.65 mA | 0.55 to 2.18 | 0.55 to 2.15 | 0.56 to 2.46 | 0.56 to 2.44 | 0.57 to 1.99 | 0.60 to 1.94 |

Where the gyrator's own negative resistance is strong (Rf 1 and 2 kOhm) the model loses most or
all of the band, since it has no lag on gm1. At Rf 4 kOhm and up its band edges lie within 0.09 GHz
of ngspice's, with the upper edge above ngspice's in 14 of 21 cases. (6) disagrees at 90 schematic points where ngspice holds it and at 10
where the model does.

In run E's band search, of the 166 cases that hold the band at tt and ss_cold_bcs, the model holds
148. The 18 it misses are the 14 cases at Rf 1 kOhm (0.2 to 1.5 mA, with 235 to 457 MHz to spare in
ngspice), 0.2 mA at Rf 2 kOhm (120 MHz to spare at tt) and three with 10 MHz or less to spare at
tt. In one case of the 1140 (ss_cold_bcs) it
holds the band where ngspice does not.

The plots of run E, laid out as those of the first sizes:

| | tt | ss_cold_bcs | ff_hot |
|---|---|---|---|
| Rf swept | ![](model_vs_ac/core/rf_tt.png) | ![](model_vs_ac/core/rf_ss_cold_bcs.png) | ![](model_vs_ac/core/rf_ff_hot.png) |
| M1's current | ![](model_vs_ac/core/m1_tt.png) | ![](model_vs_ac/core/m1_ss_cold_bcs.png) | ![](model_vs_ac/core/m1_ff_hot.png) |

The extracted cell at the core's sizes narrows the band as at the first sizes: at Rf 4 kOhm from
0.50 to 1.86 GHz to 0.62 to 1.58 GHz (run E, ![](model_vs_ac/core/extracted_tt.png)).

## For the sizing loop

- With short devices of similar size (the first sizes) the model can prune. Its error stays under
  0.07 at every schematic point and corner run here, and its band lies inside ngspice's, within
  0.09 GHz of each edge. It misses narrow bands whose Re(Zin) stays within about 1 Ohm of zero.
- With a long M1 near its transit frequency (the core's sizes) the model is wrong at most points
  and, where the gyrator's negative resistance is strongest, loses the band. There the loop needs
  the transcapacitances, which `hopline.modes` carries: the cheap stage solves the core with each
  device's whole charge matrix and does not use this model.
- The layout moves the band down by a fifth at its upper edge. The loop must carry the layout's
  capacitance (wiring about 20 fF on X and 15 fF on Y for the first sizes' cell, and the extracted
  devices' larger overlap), or aim above the band by that much; only the extracted core's transient
  decides.
- One bias for all corners cannot serve: at the first sizes ff_hot needs at least 1.0 mA, where
  ss_cold_bcs has no headroom. The bias must track the corner, as the constant-gm reference of the
  tuning does.
