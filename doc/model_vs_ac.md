# The gyrator's model against an ngspice AC sweep

`hopline compare` sets the gyrator paper's small-signal model (Table I, (1), test (6)) beside an
ngspice AC sweep of the same cell at the same operating point, to find where the sizing loop can
lean on the model. It follows the paper's section III: Rf swept with equal currents in M1 and M2,
then M1's current moved with Rf and M2's current fixed, so that gm1 differs from gm2.

## Method

The AC bench (benches/gyrator_ac.sp) biases the cell as the operating-point bench does, with ideal
currents into Y and out of X, drives 1 A of AC current into X and reads v(X), which is then Zin in
Ohm. The model is evaluated from the operating point of the schematic cell at the same corner,
sizes and currents (`hopline.op`, as `hopline model` does).

The measure is the relative complex error |Zm - Zs| / |Zs|, with Zm the model's Zin and Zs
ngspice's. It stays finite where Re or Im of Zs crosses zero, which a ratio of real parts would
not. Every point above 0.20 is printed. Points where (6), Re(Zin) < 0 with Im(Zin) > 0, holds in
one of the two and not in the other are printed apart.

Rf is set by the rppd's drawn length, with its width (0.5 um) and b (0) kept. The length for each
named value is found at tt from two probe lengths, since an rppd is affine in its length. At the
other corners the same drawn length gives the resistance that corner gives, printed as Rf_run.

| run | cases | sweep |
|---|---|---|
| Rf swept | Rf 1, 2, 4, 6, 8 and 10 kOhm, 0.35 mA in M1 and M2 | 0.5 to 5 GHz, 46 points |
| M1's current | Rf 4 kOhm, M2 at 0.35 mA, M1 at 0.245, 0.35 and 0.455 mA | 0.5 to 5 GHz, 46 points |
| corners | tt, ss_cold_bcs, ff_hot on the schematic cell; tt on the extracted cell | |
| band search | equal currents 0.2 to 2.0 mA in 0.1 mA steps, Rf 1 to 20 kOhm in 1 kOhm steps, at tt, ss_cold_bcs and ff_hot | 0.1 to 5 GHz, 491 points |

The extracted cell is the flat netlist that `signoff extract signoff/vco.toml gyrator` writes from
the layout of the committed sizes, with one device a finger and the wiring's R and C. For the other
values of Rf only the rppd's length in that netlist is changed, so the wiring parasitics stay those
of the drawn 15 um resistor. Its Rf_run is read from an rppd probe with postsim=1, as the extracted
rppd has it. The model beside it stays the schematic's, so the difference is what the layout adds.

## Runs

All figures below come from these runs, on the tree of the commit that adds this note (2eb6033),
with the first sizes (M1 = M2 = 120 um / 0.13 um, 24 fingers, Rf rppd 0.5 um x 15 um), now kept in
sizes/gyrator_first.toml. The gyrator in sizes/vco.toml has since taken the core's starting sizes,
and `make compare` extracts the layout built from it, so a run of it today gives other figures.

| run | command |
|---|---|
| A | `make compare`, its first command: `hopline compare --workers 8 --plots doc/model_vs_ac` |
| B | `make compare`, its second command: `hopline compare --band-search --workers 8` |
| C | `make compare-parasitics`: run A again on the extracted cell without its wiring C, without its wiring R (each set to 1 mOhm), and without both |
| D | `hopline deck benches/finger_caps.sp --corner tt` |

Their times are in "Time budget of the sign-off run".

## Schematic cell

No point of any schematic case differs by more than 0.20 (run A). The points above 0.20 per Rf
and corner:

| Rf (kOhm) | tt | ss_cold_bcs | ff_hot | tt, extracted |
|---|---|---|---|---|
| 1 | 0 of 46 | 0 of 46 | 0 of 46 | 46 of 46 |
| 2 | 0 | 0 | 0 | 38 |
| 4 | 0 | 0 | 0 | 25 |
| 6 | 0 | 0 | 0 | 19 |
| 8 | 0 | 0 | 0 | 16 |
| 10 | 0 | 0 | 0 | 14 |
| 4, M1 at 0.245 / 0.35 / 0.455 mA | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 25 / 25 / 25 |

The worst point of each corner (run A):

| corner | case | f (GHz) | error |
|---|---|---|---|
| tt | Rf 4k, M1 at 0.455 mA | 1.90 | 0.124 |
| ss_cold_bcs | Rf 4k, M1 at 0.455 mA | 2.20 | 0.136 |
| ff_hot | Rf 4k, M1 at 0.455 mA | 1.80 | 0.103 |
| tt, extracted | Rf 4k, M1 at 0.245 mA | 1.80 | 1.005 |

The worst point of each case lies above its band, where Re(Zin) rises steeply towards its peak,
and the error grows with M1's current. The bands where (6) holds (run A, GHz):

| Rf (kOhm) | tt ngspice | tt model | ss_cold_bcs ngspice | ss_cold_bcs model | ff_hot ngspice | ff_hot model |
|---|---|---|---|---|---|---|
| 1 | none | none | none | none | none | none |
| 2 | 1.12 to 1.75 | 1.06 to 1.73 | 0.91 to 2.20 | 0.88 to 2.14 | none | none |
| 4 | 0.63 to 1.54 | 0.60 to 1.52 | 0.55 to 1.83 | 0.53 to 1.80 | none | none |
| 6 | 0.50 to 1.30 | 0.50 to 1.29 | 0.50 to 1.54 | 0.50 to 1.53 | 0.79 to 0.92 | 0.71 to 0.96 |
| 8 | 0.50 to 1.12 | 0.50 to 1.12 | 0.50 to 1.35 | 0.50 to 1.34 | 0.69 to 0.76 | 0.61 to 0.83 |
| 10 | 0.50 to 1.00 | 0.50 to 1.01 | 0.50 to 1.21 | 0.50 to 1.21 | none | 0.57 to 0.72 |
| 4, M1 at 0.245 mA | 0.54 to 1.47 | 0.52 to 1.46 | 0.50 to 1.74 | 0.50 to 1.73 | 0.86 to 1.03 | 0.78 to 1.07 |
| 4, M1 at 0.455 mA | 0.72 to 1.56 | 0.68 to 1.53 | 0.61 to 1.88 | 0.58 to 1.83 | none | none |

"0.50" is the start of the sweep. Where both find a band, the model's edges lie within 0.08 GHz
of ngspice's, most within 0.05 GHz. At ff_hot with Rf 10 kOhm the model finds 0.57 to 0.72 GHz
where ngspice finds none. (6) disagrees at 11 points on the schematic, all at a band edge where
Re(Zin) of one of the two is within 4 Ohm of zero, 9 of them where the model holds (6) and ngspice
does not.

The plots show Re(Zin), Re(Zin) near zero and Im(Zin) against frequency, ngspice solid and the
model dashed, the band 1.5 to 1.9 GHz shaded (run A):

| | tt | ss_cold_bcs | ff_hot |
|---|---|---|---|
| Rf swept | ![](model_vs_ac/rf_tt.png) | ![](model_vs_ac/rf_ss_cold_bcs.png) | ![](model_vs_ac/rf_ff_hot.png) |
| M1's current | ![](model_vs_ac/m1_tt.png) | ![](model_vs_ac/m1_ss_cold_bcs.png) | ![](model_vs_ac/m1_ff_hot.png) |

### What makes them differ

- **Shared capacitances.** The paper takes Cin, Cout and Cgd equal for both devices; the model uses
  their means. The same nodal solve with each device's own capacitances (the per_dev column of
  run A) brings the worst error of each case down from 0.05 to 0.14 to 0.02 to 0.07. This is half
  of the model's error or more.
- **Body effect.** M2's bulk is at VSS, so gmb loads X. The model folds it into gout2, which more
  than doubles gout2. Without it the model's Re(Zin) would be far too negative.
- **What the operating point does not report.** The rest, 2 to 7%, is the rppd's own capacitance
  to VSS and PSP's transcapacitances, which the model leaves out as the paper does. In a one-off
  run, not kept, an ideal resistor in the rppd's place brought the 2.4% of the check below to
  about 1%.

The check of the AC bench itself, in tests/test_compare.py: at tt, 1 GHz, the committed sizes,
ngspice gives -19.07 + 129.53j Ohm, and the three-node nodal solve that the test writes out term by term from the
operating point's gm, gds, gmb and capacitances gives -17.71 + 126.81j Ohm, 2.4% apart.

## Extracted cell

On the extracted cell at tt the model misses by up to 1.0 and most points above the band are over
0.20 (run A). The layout narrows the band from both ends: at Rf 4k from 0.63 to 1.54 GHz on the
schematic to 0.77 to 1.22 GHz, and at Rf 2k from 1.12 to 1.75 GHz to none.

Run C takes the parasitics apart (Rf swept at tt, the worst error against the model, and the band
where ngspice holds (6), GHz):

| Rf (kOhm) | extracted | without wiring C | without wiring R | without both | schematic |
|---|---|---|---|---|---|
| 1 | 0.733, none | 0.436, none | 0.676, none | 0.315, none | 0.058, none |
| 2 | 0.866, none | 0.504, none | 0.821, 0.85 to 1.51 | 0.427, 1.04 to 1.53 | 0.086, 1.12 to 1.75 |
| 4 | 0.952, 0.77 to 1.22 | 0.577, 0.92 to 1.27 | 0.924, 0.50 to 1.29 | 0.514, 0.57 to 1.36 | 0.104, 0.63 to 1.54 |
| 6 | 0.949, 0.61 to 1.03 | 0.592, 0.71 to 1.10 | 0.939, 0.50 to 1.08 | 0.548, 0.50 to 1.14 | 0.105, 0.50 to 1.30 |
| 10 | 0.928, 0.50 to 0.81 | 0.587, 0.55 to 0.83 | 0.909, 0.50 to 0.83 | 0.541, 0.50 to 0.89 | 0.094, 0.50 to 1.00 |

- **Wiring resistance** raises the band's lower edge. In the extracted netlist the X port reaches
  the devices through about 10 Ohm (15.5 Ohm to the nearest tap, beside paths of 43 and 85 Ohm),
  which adds to a Re(Zin) of only a few Ohm below the band. The core's layout must strap X wide, with via arrays.
- **Wiring capacitance** lowers the upper edge. Run A lists it by net pair: 21.2 fF on X (13.65 fF
  to VDDC, 7.54 fF to VSS), 14.9 fF from Y to VSS and 5.9 fF from Z to the supplies, against a model Cin of 68 fF
  and Cout of 23 fF.
- **The devices of the extracted netlist** lower the upper edge most. Each finger is its own device
  with pre_layout=0, and the kit's model gives a one-finger device the whole outer fringe
  capacitance, where it divides it by the finger count for a 24-finger device. Run D, at M1's tt
  operating point: gate-drain overlap cgdol 45.99 fF as drawn in the schematic, 55.19 fF as 24
  extracted fingers (+20%); gate-source cgsol 52.11 against 59.43 fF; intrinsic cgs 12.42 against
  8.10 fF; gm unchanged. Without any wiring parasitic the band at Rf 4k still ends at 1.36 GHz
  instead of 1.54 GHz. Whether the per-finger fringe is physical or counted twice by this
  extraction was not settled here.

## Band search

Run B answers where a single bias, equal in M1 and M2, and one drawn Rf give (6) over the whole of
1.5 to 1.9 GHz on the schematic cell. Rf is named at tt; ss_cold_bcs has 0.90 of it.

- **tt:** from 0.4 mA (Rf 2 kOhm only, 26 MHz to spare, and the model misses it), at 0.5 to
  0.6 mA with Rf 2 to 3 kOhm, up to Rf 6 kOhm from 1.5 mA.
- **ss_cold_bcs:** from 0.3 mA with Rf 2 to 3 kOhm, up to Rf 10 kOhm from 1.7 mA.
- **both:** the least current is 0.4 mA with Rf 2 kOhm. At 0.5 mA, Rf 2 kOhm holds with 276 MHz to
  spare at tt and 554 MHz at ss_cold_bcs, and Rf 3 kOhm with 58 and 418 MHz.
- **ff_hot:** nothing below 1.0 mA. From 1.0 mA Rf 3 kOhm holds at all three corners, with 80 MHz
  to spare at ff_hot, but ss_cold_bcs then has no headroom left.

The headroom left for M1's load is VDDC - V(Y):

| current (mA) | 0.3 | 0.4 | 0.5 | 0.6 | 0.8 | 0.9 | 1.0 |
|---|---|---|---|---|---|---|---|
| tt (V) | 0.330 | 0.299 | 0.273 | 0.251 | 0.212 | 0.195 | 0.179 |
| ss_cold_bcs (V) | 0.122 | 0.094 | 0.070 | 0.049 | 0.014 | -0.002 | -0.016 |

A negative headroom means the ideal load holds Y above VDDC, which no PMOS load can do. The
negative resistance left in the band is small everywhere. Over the cases that hold at tt and
ss_cold_bcs, the greatest Re(Zin) inside 1.5 to 1.9 GHz is -0.4 to -13 Ohm. The committed sizes
(0.35 mA, Rf 7.76 kOhm at tt) hold (6) over none of the band: their bands end at 1.149 GHz at tt
and 1.370 GHz at ss_cold_bcs (`make gyrator-op`, "The gyrator's small-signal model and its
operating point"), and at ff_hot the nearest case of run A, Rf 8 kOhm, holds only from 0.69 to
0.76 GHz.

## For the sizing loop

- On the schematic the model can prune. Its error stays under 0.14 at every point and corner run
  here, and its band edges lie within 0.08 GHz of ngspice's, so a trial should be pruned only
  when the model's band misses 1.5 to 1.9 GHz by more than about 0.1 GHz. The mode check should use
  each device's own capacitances, which halves the error.
- The layout moves the band down by a fifth at its upper edge. The loop must carry the layout's
  capacitance (wiring about 20 fF on X and 15 fF on Y for this cell, and the extracted devices'
  larger overlap), or aim above the band by that much; only the extracted core's transient decides.
- One bias for all corners cannot serve: ff_hot needs at least 1.0 mA, where ss_cold_bcs has no
  headroom. The bias must track the corner, as the constant-gm reference of the tuning does.
