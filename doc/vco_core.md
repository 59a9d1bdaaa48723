# The differential core and its buffers

The core is two grounded gyrators (the gyrator paper, Fig. 1) joined by a series tank of two
cap_cmim, with PMOS loads mirrored from a reference current, NMOS tuning current sources at VCTRL,
and the tank midpoint tied to VSS by a low rppd. Two AC-coupled source followers buffer XP and XN,
PMOS in the first sizes and NMOS in the sizing loop's best near miss. Both netlists, cells/vco_core.spice and cells/vco_buf.spice, are written by hopline.netlist from
sizes/vco.toml (`make cells`). The runs below used the core's first sizes, the starting point of an
unoptimised search, now kept in sizes/vco_first.toml, which `make core-runs` reads. sizes/vco.toml
has since taken the sizing loop's best near miss ("The sizing loop"), so the device sizes in the
tables below are the first sizes'. Neither cell has a layout yet.

## The core

| port | what |
|---|---|
| XP, XN | the tank nodes, each the X node of one gyrator |
| VCTRL | gate of both tuning sources |
| VVAR | the varactors' feed, through the rppd RVW to their drains, sources and n-wells; open when the sizes have no varactor |
| IBP | the load mirror's diode; a current drawn out of it sets the loads |
| VDDC | the core's supply |
| VSS | ground and substrate |

| instance | device | W / L | fingers | what |
|---|---|---|---|---|
| XGP, XGN | gyrator | | | one side each; M2's bulk at VSS |
| M1 in each gyrator | sg13_lv_nmos | 69.8 um / 0.57 um | 23 | common source, gate X, drain Y |
| M2 in each gyrator | sg13_lv_nmos | 39.3 um / 0.16 um | 13 | follower, gate Z, source X, drain VDDC |
| Rf in each gyrator | rppd | 1 um x 10 um | | Y to Z |
| XMLP, XMLN | sg13_lv_pmos | 56.7 um / 0.28 um | 14 | loads on YP and YN, 0.25 mA each |
| XMREF | sg13_lv_pmos | 5.67 um / 0.28 um | 1 | diode at IBP, 1:10 by width, so IBP = 25 uA |
| XCBP | cap_cmim | 20 um x 20 um | | decouples IBP to VDDC |
| XMTP, XMTN | sg13_lv_nmos | 17 um / 0.14 um | 4 | tuning sources on XP and XN |
| XCTP, XCTN | cap_cmim | 10.2 um x 10.2 um | | tank, top plates on XP and XN |
| XRMID | rppd | 4 um x 0.8 um | | midpoint to VSS, common-mode damping |

The first sizes have no varactor. Where the sizes have one ("The sizing loop", "The band over
corners"), the core adds these.

| instance | device | what |
|---|---|---|
| XVP, XVN | sg13_lv_pmos | varactors, gate on XP and XN, drain, source and n-well on VW |
| XRVW | rppd, 4 um wide | VW to VVAR, common-mode damping of the varactors |

VW carries no differential current, as the tank midpoint does not, so XRVW damps the common mode
alone.

IBP's gate node is decoupled because the loads' Cgd would otherwise couple common-mode swing on Y
back into the load currents. The two loads share that node, so their differential currents cancel
there. The midpoint rppd is 0.2 squares, 52 Ohm at the kit's 260 Ohm per square before the heads
are counted; an ngspice op of the rppd alone at tt gave 69.3 Ohm (a one-off run, not committed). It
carries no differential current, since the midpoint is a differential virtual ground. In common
mode it puts each tank cap in series with twice its value, a lossy branch on each X.

## The buffers

| port | what |
|---|---|
| XP, XN | inputs, each through its coupling cap |
| OUTP, OUTN | the followers' sources, the buffer outputs |
| VBB | the followers' gate bias, through an rppd each |
| ITAIL | the tail mirror's diode; a current drawn out of it sets the tails |
| VDD | the buffers' supply, apart from VDDC |
| VSS | ground and substrate |

| instance | device | W / L | fingers | what |
|---|---|---|---|---|
| XMFP, XMFN | sg13_lv_pmos | 80 um / 0.13 um | 16 | followers, each in its own n-well with the bulk at its source, drain at VSS |
| XMTP, XMTN | sg13_lv_pmos | 160 um / 0.5 um | 32 | tails from VDD, 2 mA each |
| XMREF | sg13_lv_pmos | 5 um / 0.5 um | 1 | diode at ITAIL, 1:32, so ITAIL = 62.5 uA |
| XCCP, XCCN | cap_cmim | 20 um x 20 um | | coupling from X, bottom plate on the core side |
| XRBP, XRBN | rppd | 0.5 um x 40 um | | gate bias from VBB, about 21 kOhm |

VBB is 0 V in the sizes, so each follower's gate sits at VSS and its output at about |VGS|, 0.67 V
at tt. The port stays, so that the bias cell can set the output level. The coupling cap's bottom
plate is on the core side because the larger plate parasitic then loads the low-impedance tank
rather than the gate divider. The schematic has no n-well to substrate capacitance for the
followers' own wells; the extraction of step 6 will add it to OUTP and OUTN.

### Why PMOS followers

The two types were compared at the same tail current, 2 mA, with the same coupling caps and gate
resistors. The NMOS followers were 30 um / 0.13 um, 6 fingers, bulk at VSS, with a 60 um / 0.5 um
tail and VBB at 1.2 V, the best of eight NMOS sizings tried at tt at VCTRL 0.6 V. The PMOS
followers were the best of seven PMOS sizings tried there. Those sixteen exploratory runs used
sizes files outside the tree and are not committed; the two chosen sizings are rerun below. Gain is |OUTP - OUTN| over
|XP - XN|. The AC figures are from benches/buffer_ac.sp (1 V differential at XP and XN, 200 fF on
each output); the transient figures from the core bench at VCTRL 0.6 V, as the ratio of the
fundamentals. Run: `make core-runs` (build/core/nmos_followers_*.txt).

| corner | AC gain at 1.9 GHz, PMOS | NMOS | input C at 1.9 GHz, PMOS | NMOS | input G at 1.9 GHz, PMOS | NMOS | transient gain, PMOS | NMOS | f0, PMOS | NMOS |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.824 | 0.791 | 39.6 fF | 20.4 fF | -107 uS | 1.4 uS | 0.830 | 0.793 | 1.716 GHz | 1.771 GHz |
| ss_cold | 0.832 | 0.801 | 38.8 fF | 20.0 fF | -103 uS | -2.5 uS | 0.842 | 0.805 | 1.574 GHz | 1.615 GHz |
| ff_hot | 0.813 | 0.773 | 40.4 fF | 21.0 fF | -108 uS | 2.6 uS | 0.811 | 0.772 | 1.899 GHz | 1.949 GHz |

The PMOS followers give the larger gain at every corner, about 0.035 more, because they have no
body effect. They cost twice the input capacitance on each X, which lowers f0 by about 3%. A source
follower into a capacitive load shows a negative input conductance; the PMOS's, about -105 uS (a
parallel -9.5 kOhm on each X), adds to the gyrator's negative resistance and must be in the
small-signal model of the mode check. The transient and AC gains agree within 0.01 at each corner,
which is the second simulation behind the gain figure. The sizing loop weighs both types in every trial
with the whole core, and its best near miss has NMOS followers ("The sizing loop"), which load X with
about half the input capacitance.

## The bench

benches/core_tran.sp is in sign-off's deck form. It drives the core and buffers from ideal
sources, which are bench elements only: VDDC and VDD at {vdd}, VCTRL, VBB, and the reference
currents into IBP and ITAIL from the sizes (load or tail current over the mirror ratio). OUTP and
OUTN carry 200 fF each to VSS. The transient starts from `.ic` on XP and XN at 0.5 V +- 20 mV and
runs 160 ns; the last 40 ns are written on an even 5 ps grid. `hopline core --corner NAME --vctrl V`
puts the corner, the bias and the three cells after the title line, runs it, and reads the trace
with hopline.trace.

| figure | unit | what |
|---|---|---|
| f0_ghz | GHz | from the upward zero crossings of v(XP) - v(XN) over the window |
| swing_core_mvpp, swing_out_mvpp | mVpp | peak-to-peak of v(XP) - v(XN) and of v(OUTP) - v(OUTN) |
| swing_mvpp | mVpp | the smaller of the two, as the swing row takes it |
| buffer_gain | | fundamental of OUTP - OUTN over that of XP - XN |
| cm_ratio | | largest component of v(XP) + v(XN) that is no even harmonic of f0 (within 5%) and holds its amplitude across the window, over the fundamental of v(XP) - v(XN); 1000 with no differential oscillation |
| cm_peak_ghz, swing_cm_mvpp | GHz, mVpp | that component's frequency, and the peak-to-peak of (v(XP) + v(XN)) / 2 |
| i_core_ma | mA | magnitude of the mean current of pin VDDC |
| settle_pct | % | change of the differential swing across the window, from a line through each whole cycle's swing |
| load_margin_v, tune_margin_v, m1_margin_v, m2_margin_v, tail_margin_v | V | VDS - VDSAT at the operating point, of the P side's load, tuning source, M1, M2 and buffer tail |

Spectra use a Blackman-Harris window, and a component's amplitude is summed over the window's
main lobe, which removes the scalloping of a bin off the tone. A trace with under 10 mV of
differential swing or fewer than 10 upward crossings does not oscillate, and then no f0 is
printed.

The even harmonics of f0 are taken out of the common mode before its spectrum, so that a tone beside
2 f0 is read without the harmonic's lobe. A common-mode tone counts only where its amplitude over
the window's second half is at least half of that over its first half, each half fitted by least
squares with the tone, the even harmonics on either side of it, a level and a slope. Under half, the
tone falls tenfold within about 33 ns: the ringing of a step of Vtune, which the own row cm_decay_ns
judges, and no oscillation. The largest tone that holds is the figure, or 0 where none does. The trace parser's figures are checked against synthetic traces of known frequency,
swing and common-mode ratio (tests/test_trace.py).

The core current was set against a hand calculation at tt, VCTRL 0.6 V. At the operating point the
load carries 0.238 mA and the tuning source 0.402 mA on each side, and IBP's diode 0.025 mA, so
2 x (0.238 + 0.402) + 0.025 = 1.305 mA, against 1.286 mA as the transient's mean. The oscillation
moves the mean by 1.5%.

## Runs over VCTRL

Run: `make core-runs` (build/core/CORNER.txt), VCTRL from 0.35 to 0.80 V in 25 mV steps and at
0.85 V. The margins are at the operating point before the kick. Rows where the core does not
oscillate give only the current and margins. The tables show the oscillating rows with one row on each side.

### tt

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | gain | cm ratio | I(VDDC) (mA) | load VDS-VDSAT (V) | tuning VDS-VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| 0.475 | no oscillation | | | | | 0.68 | 0.235 | 0.209 |
| 0.5 | 1.483 | 113 | 95 | 0.839 | 5.4e-05 | 0.76 | 0.217 | 0.200 |
| 0.525 | 1.503 | 202 | 170 | 0.838 | 1.4e-04 | 0.86 | 0.199 | 0.189 |
| 0.55 | 1.549 | 285 | 239 | 0.836 | 5.4e-05 | 0.98 | 0.180 | 0.177 |
| 0.575 | 1.623 | 363 | 302 | 0.833 | 1.7e-04 | 1.12 | 0.161 | 0.164 |
| 0.6 | 1.716 | 429 | 355 | 0.830 | 1.1e-04 | 1.29 | 0.142 | 0.150 |
| 0.625 | 1.815 | 472 | 389 | 0.826 | 3.3e-04 | 1.48 | 0.123 | 0.136 |
| 0.65 | 1.912 | 486 | 398 | 0.822 | 4.4e-05 | 1.70 | 0.105 | 0.121 |
| 0.675 | 2.006 | 471 | 384 | 0.818 | 7.1e-05 | 1.96 | 0.087 | 0.106 |
| 0.7 | 2.100 | 437 | 354 | 0.815 | 1.4e-04 | 2.26 | 0.069 | 0.091 |
| 0.725 | 2.192 | 389 | 314 | 0.811 | 1.1e-07 | 2.58 | 0.052 | 0.075 |
| 0.75 | 2.281 | 329 | 265 | 0.807 | 9.2e-08 | 2.94 | 0.035 | 0.060 |
| 0.775 | 2.365 | 257 | 206 | 0.804 | 6.6e-08 | 3.33 | 0.019 | 0.044 |
| 0.8 | 2.441 | 165 | 132 | 0.800 | 5.1e-08 | 3.75 | 0.004 | 0.028 |
| 0.85 | no oscillation | | | | | 4.63 | -0.025 | -0.003 |

### ss_cold (ss, R and C wcs, -40 C)

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | gain | cm ratio | I(VDDC) (mA) | load VDS-VDSAT (V) | tuning VDS-VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| 0.55 | no oscillation | | | | | 0.60 | 0.091 | 0.312 |
| 0.575 | 1.505 | 75 | 63 | 0.844 | 9.4e-05 | 0.67 | 0.074 | 0.301 |
| 0.6 | 1.574 | 139 | 117 | 0.842 | 2.3e-04 | 0.76 | 0.056 | 0.288 |
| 0.625 | 1.675 | 182 | 153 | 0.839 | 1.7e-04 | 0.87 | 0.037 | 0.274 |
| 0.65 | 1.782 | 206 | 172 | 0.835 | 1.3e-06 | 1.01 | 0.019 | 0.259 |
| 0.675 | 1.892 | 198 | 164 | 0.831 | 8.6e-07 | 1.19 | 0.002 | 0.243 |
| 0.7 | 2.005 | 156 | 129 | 0.827 | 5.8e-07 | 1.41 | -0.016 | 0.227 |
| 0.725 | 2.121 | 46 | 38 | 0.823 | 4.3e-07 | 1.67 | -0.032 | 0.210 |
| 0.75 | no oscillation | | | | | 1.95 | -0.048 | 0.193 |

### ss_cold_bcs (ss, R and C bcs, -40 C)

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | gain | cm ratio | I(VDDC) (mA) | load VDS-VDSAT (V) | tuning VDS-VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| 0.575 | no oscillation | | | | | 0.67 | 0.074 | 0.301 |
| 0.6 | 1.742 | 111 | 92 | 0.826 | 2.1e-04 | 0.76 | 0.056 | 0.288 |
| 0.625 | 1.839 | 162 | 133 | 0.823 | 1.6e-04 | 0.88 | 0.037 | 0.274 |
| 0.65 | 1.954 | 185 | 151 | 0.819 | 4.4e-05 | 1.02 | 0.019 | 0.259 |
| 0.675 | 2.071 | 179 | 146 | 0.814 | 4.8e-08 | 1.20 | 0.002 | 0.243 |
| 0.7 | 2.194 | 136 | 110 | 0.809 | 4.8e-08 | 1.41 | -0.016 | 0.227 |
| 0.725 | no oscillation | | | | | 1.67 | -0.032 | 0.210 |

### ff_hot (ff, R and C typical, 125 C)

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | gain | cm ratio | I(VDDC) (mA) | load VDS-VDSAT (V) | tuning VDS-VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| 0.4 | no oscillation | | | | | 0.83 | 0.398 | 0.077 |
| 0.425 | 1.484 | 155 | 129 | 0.829 | 6.8e-05 | 0.92 | 0.380 | 0.067 |
| 0.45 | 1.509 | 255 | 211 | 0.828 | 1.1e-04 | 1.03 | 0.361 | 0.056 |
| 0.475 | 1.551 | 337 | 278 | 0.826 | 2.5e-04 | 1.15 | 0.343 | 0.044 |
| 0.5 | 1.610 | 403 | 331 | 0.823 | 1.6e-04 | 1.29 | 0.324 | 0.032 |
| 0.525 | 1.679 | 448 | 367 | 0.820 | 1.8e-04 | 1.44 | 0.306 | 0.019 |
| 0.55 | 1.754 | 470 | 383 | 0.817 | 2.0e-05 | 1.61 | 0.288 | 0.005 |
| 0.575 | 1.828 | 468 | 380 | 0.814 | 5.3e-08 | 1.81 | 0.270 | -0.009 |
| 0.6 | 1.899 | 446 | 361 | 0.811 | 3.5e-08 | 2.02 | 0.253 | -0.024 |
| 0.625 | 1.969 | 408 | 329 | 0.808 | 8.6e-08 | 2.27 | 0.236 | -0.039 |
| 0.65 | 2.037 | 355 | 285 | 0.805 | 1.9e-05 | 2.54 | 0.220 | -0.054 |
| 0.675 | 2.104 | 282 | 226 | 0.803 | 3.6e-05 | 2.83 | 0.205 | -0.069 |
| 0.7 | 2.169 | 172 | 138 | 0.800 | 1.7e-05 | 3.14 | 0.190 | -0.084 |
| 0.725 | no oscillation | | | | | 3.46 | 0.176 | -0.100 |

### ff_hot_wcs (ff, R and C wcs, 125 C)

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | gain | cm ratio | I(VDDC) (mA) | load VDS-VDSAT (V) | tuning VDS-VDSAT (V) |
|---|---|---|---|---|---|---|---|---|
| 0.375 | no oscillation | | | | | 0.76 | 0.415 | 0.085 |
| 0.4 | 1.303 | 117 | 99 | 0.846 | 6.7e-05 | 0.83 | 0.398 | 0.077 |
| 0.425 | 1.318 | 216 | 183 | 0.846 | 2.9e-05 | 0.92 | 0.380 | 0.067 |
| 0.45 | 1.346 | 302 | 255 | 0.844 | 3.4e-05 | 1.03 | 0.361 | 0.056 |
| 0.475 | 1.390 | 380 | 320 | 0.842 | 1.0e-03 | 1.15 | 0.343 | 0.044 |
| 0.5 | 1.448 | 447 | 375 | 0.840 | 6.8e-05 | 1.28 | 0.324 | 0.032 |
| 0.525 | 1.516 | 496 | 415 | 0.837 | 1.1e-04 | 1.43 | 0.306 | 0.019 |
| 0.55 | 1.587 | 523 | 435 | 0.834 | 3.6e-05 | 1.60 | 0.288 | 0.005 |
| 0.575 | 1.657 | 526 | 436 | 0.831 | 3.0e-05 | 1.78 | 0.270 | -0.009 |
| 0.6 | 1.724 | 507 | 419 | 0.829 | 4.5e-05 | 1.99 | 0.253 | -0.024 |
| 0.625 | 1.788 | 472 | 390 | 0.827 | 1.8e-05 | 2.23 | 0.236 | -0.039 |
| 0.65 | 1.850 | 424 | 349 | 0.824 | 2.4e-05 | 2.50 | 0.220 | -0.054 |
| 0.675 | 1.911 | 362 | 297 | 0.822 | 3.0e-05 | 2.79 | 0.205 | -0.069 |
| 0.7 | 1.970 | 280 | 229 | 0.820 | 1.8e-05 | 3.10 | 0.190 | -0.084 |
| 0.725 | 2.027 | 150 | 123 | 0.818 | 5.3e-07 | 3.43 | 0.176 | -0.100 |
| 0.75 | no oscillation | | | | | 3.75 | 0.163 | -0.116 |

The passives do not move the operating point, since no DC current flows in the rppd or the caps,
so ss_cold and ss_cold_bcs share their margins and currents, as do ff_hot and ff_hot_wcs.

### Summary

| corner | oscillates over VCTRL | band | largest swing at the outputs | outputs at 300 mVpp or more |
|---|---|---|---|---|
| tt | 0.50 to 0.80 V | 1.483 to 2.441 GHz | 398 mVpp | 0.575 to 0.725 V, 1.623 to 2.192 GHz |
| ss_cold | 0.575 to 0.725 V | 1.505 to 2.121 GHz | 172 mVpp | nowhere |
| ss_cold_bcs | 0.60 to 0.70 V | 1.742 to 2.194 GHz | 151 mVpp | nowhere |
| ff_hot | 0.425 to 0.70 V | 1.484 to 2.169 GHz | 383 mVpp | 0.50 to 0.625 V, 1.610 to 1.969 GHz |
| ff_hot_wcs | 0.40 to 0.725 V | 1.303 to 2.027 GHz | 436 mVpp | 0.475 to 0.675 V, 1.390 to 1.911 GHz |

The common-mode ratio is at most 1.0e-3 at every oscillating point of the five corners, against
the own row's 0.1. The largest, at ff_hot_wcs and VCTRL 0.475 V, is a component at 2.6 GHz, 7% below
2 f0; elsewhere it is under 3.3e-4. The buffers' gain is 0.80 to 0.85 throughout, falling with frequency, so the
outputs' swing is the smaller at every point and sets the swing row.

## Headroom

The load's margin falls as VCTRL rises. M2 carries the tuning current, so V(Y) = VGS1 + VGS2 climbs
until the load leaves saturation. At ss cold that margin is 0.074 V where oscillation starts
(VCTRL 0.575 V), 0.019 V at the largest swing (0.65 V), and below zero from 0.70 V on; the top of
the band there is bought with the load in triode. At tt the load keeps 0.052 V at 0.725 V and runs
out at 0.85 V, where oscillation stops.

The tuning source runs out at the hot corners instead. At ff, 125 C the thresholds are low, X sits
at 0.26 V and the tuning source's margin is 0.067 V at the band's bottom and below zero from VCTRL
0.575 V (1.83 GHz at ff_hot) on. Above that the source's output conductance loads X and the swing
falls. The tuning source, at 0.14 um, needs a lower VDSAT (a wider device or a longer one at the
same current) to hold saturation there.

| corner | load VDS-VDSAT, first oscillating VCTRL | at the last | tuning VDS-VDSAT, first | at the last |
|---|---|---|---|---|
| tt | 0.217 V | 0.004 V | 0.200 V | 0.028 V |
| ss_cold | 0.074 V | -0.032 V | 0.301 V | 0.210 V |
| ss_cold_bcs | 0.056 V | -0.016 V | 0.288 V | 0.227 V |
| ff_hot | 0.380 V | 0.190 V | 0.067 V | -0.084 V |
| ff_hot_wcs | 0.398 V | 0.176 V | 0.077 V | -0.100 V |

The buffers sit apart from VCTRL, since they are AC-coupled. Their outputs rest at |VGS| of the
followers, and the tails keep their margin at every corner.

| corner | OUTP, OUTN at the operating point | tail VDS-VDSAT |
|---|---|---|
| tt | 0.674 V | 0.196 V |
| ss_cold, ss_cold_bcs | 0.755 V | 0.156 V |
| ff_hot, ff_hot_wcs | 0.563 V | 0.258 V |

## The floating midpoint

Run: `make core-runs` (build/core/floating_midpoint.txt), at tt with the midpoint rppd 0.5 um x
196.7 um (393 squares, about 100 kOhm) and all else as above.

| VCTRL (V) | f0 (GHz) | XP-XN (mVpp) | OUTP-OUTN (mVpp) | cm ratio | common-mode peak (GHz) | (XP+XN)/2 (mVpp) | with 50 Ohm damping, cm ratio |
|---|---|---|---|---|---|---|---|
| 0.55 | 1.605 | 269 | 224 | 0.27 | 1.600 | 87 | 5.4e-05 |
| 0.6 | 1.787 | 384 | 318 | 0.36 | 1.800 | 110 | 1.1e-04 |
| 0.65 | 1.944 | 445 | 365 | 0.19 | 1.950 | 47 | 4.4e-05 |

With the midpoint floating, a common-mode oscillation runs beside the differential one and is
pulled near it. At VCTRL 0.6 V the fundamental of v(XP) is 1.67 times that of v(XN) and 150 degrees
from it, not 180. At 0.55 V the spectrum of v(XP) + v(XN) holds sidebands 125 MHz apart about f0,
the beat of the two modes. The common-mode ratio is 0.19 to 0.36, two to three times the own row's
0.1; with the 4 um x 0.8 um rppd it is at most 3.3e-4 at tt. As a second reading of the 0.6 V point, the
ratio from those two fundamentals, |a + 1| / |a - 1| with a = 1.67 at 150 degrees, is 0.37, against
0.36 from the spectrum of the sum. The plan's spikes, with other sizes and 200 fF on each X, saw the
common mode take over entirely (no differential swing); here the two modes coexist. The own row
cm_ratio sees it. With the damped midpoint no common mode shows in these runs, but they start
with 40 mV differential, and the faster differential mode takes the swing first. Kicked in common
mode alone, the damped core's common mode still grows at tt from VCTRL 0.6 V ("The oscillation
modes of the core"). One gyrator of these sizes alone, with 100 fF
on X and nothing else, oscillates at tt. `hopline deck benches/gyrator_kick.sp --corner tt --param
cload=100f` gives 454 mVpp on X in both of its windows, 2 to 7 ns and 36 to 41 ns (a one-off run,
not in `make core-runs`).

## Where the swing falls short

The swing row wants 300 mVpp at the outputs over the whole band at every corner. With these sizes
it holds only over part of the band at tt and at the hot corners, and nowhere at ss cold, where the
outputs reach 172 mVpp (ss_cold) and 151 mVpp (ss_cold_bcs). Two things limit it there. The core
swing itself peaks at 206 mVpp, because the loads leave saturation as the tuning current rises
(section Headroom), and the buffers' gain of about 0.83 takes a sixth of what there is. At the
band's low edge the swing is current-bound: it grows with the tuning current, and only 0.67 mA of
core current flows where ss_cold starts to oscillate. The band's low edge also misses at
ss_cold_bcs (1.742 GHz against the band row's 1.5 GHz), and the oscillating window in VCTRL moves
from 0.40 V at ff_hot_wcs to 0.60 V at ss_cold_bcs, so a fixed VCTRL map cannot serve every corner.
These are the sizing loop's work, with M2's length, the isolbox option for M2's bulk and the
constant-gm tuning map of the plan.

## What was not run

- Ten of the fifteen corners (tt at -40 C and 125 C, sf and fs, ss and ff at the other temperature
  or passive extreme). The sizing loop runs all fifteen in every trial.
- Mismatch, the extracted netlist (no layout of either cell yet) and the real bias: VCTRL, VBB and
  both reference currents are ideal bench sources.
- A start from the sign-off's 0.2 mV kick: these runs start from 40 mV differential and a common
  offset of up to about 0.15 V, which settles within the 120 ns before the window. settle_pct is
  under 0.04% in magnitude at every oscillating point.
