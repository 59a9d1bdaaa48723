# The oscillation modes of the core

`hopline modes` finds the natural frequencies of the core's half circuit in differential and in
common mode from the ngspice operating point. The differential mode must have one growing complex
pair, whose frequency is the small-signal oscillation frequency. The common mode must have no root
in the right half-plane, and the decay of its response at X foretells the own row cm_decay_ns. The
sizing loop will judge every trial with it, at every corner and at the tuning current that each end
of Vtune gives.

## The half circuit

One side of the core with its buffer, with the supplies, VCTRL and VBB at AC ground. Each device
enters with its own figures from the operating point, not the paper's shared Cin, Cout and Cgd.

| node | what is on it |
|---|---|
| X | M1's gate, M2's source, the tuning source's drain, the tank cap, the coupling cap |
| Y | M1's drain, the load's drain, Rf |
| Z | M2's gate, Rf |
| G | the follower's gate, the coupling cap, the gate rppd to VBB |
| O | the follower's source and bulk, the tail's drain, 200 fF to ground |
| MID | common mode only: the tank cap's other plate, twice the midpoint rppd to ground |
| LOAD_GATE, TAIL_GATE | common mode only: the mirror gates, each with half its diode |

In differential mode the tank midpoint and both mirror gates are virtual grounds, so the tank cap
goes from X to ground and the load and tail gates are grounded. In common mode the midpoint carries
both sides' current, so each side sees the cap in series with twice the midpoint rppd. Both sides'
loads hang on one mirror diode and its decoupling cap, and both tails on the other diode, so each
side sees half of each.

A MOS device is gm vgs + gds vds + gmb vbs from drain to source, PSP's intrinsic charge matrix entry
by entry (cij is dQi/dVj on the diagonal and -dQi/dVj off it, and the matrix is not symmetric), and
the overlaps cgsol and cgdol and the junctions cjd and cjs as capacitors. The rppd and cap_cmim
values are read at the corner in the same run (an rppd alone with 0.1 V across it, the MIM's
capacitance). The rppd's own capacitance to substrate, the follower's n-well to substrate and any
non-quasi-static delay are left out. The kit's non-RF MOS model has no gate resistance. With M2 in
an isolbox, an option of the sizing loop, M2's bulk is X and the isolated p-well's junction to its
n-well hangs on X: the sum of the capacitances of the kit's six diodes between the two at the
operating point. The runs below use the core's first sizes, kept in sizes/vco_first.toml, which
`make modes-runs` reads; sizes/vco.toml has since taken the sizing loop's best near miss ("The sizing
loop"). The first sizes have M2's bulk at VSS, so every run below is without it.

The roots are the generalised eigenvalues of (G, -C), so that det(G + sC) = 0. The predicted
frequency is the imaginary part of the growing pair over 2 pi.

The common-mode decay time is the time for the envelope of v(X) to fall tenfold after an `.ic` on X,
the other nodes at their DC values with X held. The envelope is the sum of the modes' magnitudes at
X. It is not the least-damped root alone, because the coupling cap and the gate rppd make a real
root at -0.077 1/ns at tt in both modes, near 1 / (20.45 kOhm x 603 fF). That root alone would give
about 30 ns everywhere, yet it hardly shows at X. A root
that does not decay gives 1000.

`hopline modes --corner NAME --tune I` sets VCTRL by Newton steps on the tuning source's gm until
that source carries I mA, within 0.1%, in at most eight operating points. `--vctrl V` sets the
voltage instead, and `--size` overrides a size as for `hopline core`. It prints the operating
point, both modes' roots and these figures, and exits 0 when the rule holds, 3 when it does not and
2 on input it cannot read.

| figure | unit | what |
|---|---|---|
| f_predicted_ghz | GHz | the growing differential pair's frequency |
| dm_growth_per_ns | 1/ns | its real part |
| cm_pair_sigma_per_ns, cm_pair_ghz | 1/ns, GHz | the least-damped complex common-mode pair |
| cm_sigma_per_ns, cm_least_damped_ghz | 1/ns, GHz | the least-damped common-mode root of any kind |
| cm_decay_ns | ns | the common-mode decay time, 1000 when it does not decay |

## Cross-checks

The tests are in tests/test_modes.py.

| check | result |
|---|---|
| Fig. 2 of the gyrator paper built from two devices with reciprocal charges, against Table I's Zin at 0.1, 1, 1.9 and 5 GHz | equal to 1e-9 |
| a series RLC of -10 Ohm, 10 nH and 1 pF | 5e8 +- j9.98749e9 1/s, as worked out, to 1e-9 |
| unequal device capacitances, 200 fF and 30 fF, in both orders | M1's on X to ground, M2's between Z and X |
| the nodal gyrator against ngspice's AC of the cell at tt, the first sizes and the core's | within 10% at 1 and 2 GHz |
| one RC node, and a slow node hung on X by 1 fF | tenfold in RC ln 10; the slow node does not set it |

The nodal gyrator with each device's own charges is the model that the paper's shared capacitances
could not be at the core's sizes (tests/misses.md). At tt, 1 GHz, it gives -4.84 + j36.6 Ohm where
the AC gives -5.15 + j37.4 Ohm, and the shared model +0.16 + j88.7 Ohm.

### The predicted frequency against transients

Run: `make modes-runs` (build/modes/CORNER_VCTRL.txt for the model, dmkick_CORNER.txt and
tran_CORNER.txt for the transients). The kicked transient, benches/core_dmkick.sp, puts 0.4 fC into
XP and out of XN and reads the frequency over six cycles from 2 ns and the growth from the swing at
2 to 3.5 ns and 4 to 5.5 ns, while the swing is still under about 100 mV. The core bench,
benches/core_tran.sp, gives the settled f0 at full swing.

| corner | VCTRL (V) | predicted (GHz) | kicked (GHz) | difference | settled f0 (GHz) | predicted growth (1/ns) | kicked growth (1/ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.5 | 1.582 | 1.564 | +1.1% | 1.483 | 0.194 | 0.176 |
| tt | 0.6 | 1.968 | 1.945 | +1.2% | 1.716 | 0.916 | 0.894 |
| tt | 0.65 | 2.142 | 2.117 | +1.2% | 1.912 | 1.081 | 0.959 |
| tt | 0.7 | 2.294 | 2.267 | +1.2% | 2.100 | 1.069 | 0.996 |
| ss_cold | 0.6 | 1.683 | 1.665 | +1.1% | 1.574 | 0.365 | 0.317 |
| ss_cold | 0.65 | 1.894 | 1.874 | +1.1% | 1.782 | 0.595 | 0.527 |
| ss_cold | 0.7 | 2.076 | 2.054 | +1.1% | 2.005 | 0.397 | 0.380 |

The model is 1.1 to 1.2% above the kicked transient at every point, and its growth rate 2.5 to 15%
above. The settled oscillation runs 3 to 13% below the small-signal frequency, most at tt, where
the swing is largest, since a large swing lowers the devices' mean gm and raises their mean
capacitance.

The model's verdict also finds where the core oscillates. Over VCTRL 0.4 to 0.8 V in 0.1 V steps
(build/modes/scan.txt) the differential pair grows at tt from 0.5 to 0.8 V, at ss_cold and
ss_cold_bcs at 0.6 and 0.7 V, at ff_hot from 0.5 to 0.7 V and at ff_hot_wcs from 0.4 to 0.7 V. The
transients of "The differential core and its buffers" oscillate over 0.50 to 0.80, 0.575 to 0.725,
0.60 to 0.70, 0.425 to 0.70 and 0.40 to 0.725 V, the same points of that grid.

### The common mode against transients

Run: `make modes-runs` (build/modes/cm_VARIANT_VCTRL.txt for the model, build/modes/cmkick_VARIANT.txt
and cmkick_ss_cold.txt for the transients). benches/core_cmkick.sp puts 4 fC into each of XP and XN
at 1 ns and reads the growth of the common-mode swing from 6 to 10 ns and 14 to 18 ns, when the
fast roots have died out and the differential mode, grown from rounding, is still under 0.04 mV.
The midpoint rppd is the first sizes' 4 um x 0.8 um, 4 um x 2 um, and 0.5 um x 196.7 um (the floating
midpoint of "The differential core and its buffers").

| corner | midpoint | VCTRL (V) | predicted pair (1/ns) | kicked (1/ns) |
|---|---|---|---|---|
| tt | 69.3 Ohm, first sizes | 0.5 | -0.580 | -0.568 |
| tt | 69.3 Ohm, first sizes | 0.6 | +0.056 | +0.028 |
| tt | 69.3 Ohm, first sizes | 0.7 | +0.122 | +0.065 |
| tt | 147.1 Ohm | 0.5 | -0.859 | -0.731 |
| tt | 147.1 Ohm | 0.6 | -0.277 | -0.302 |
| tt | 147.1 Ohm | 0.7 | -0.269 | -0.309 |
| tt | 100 kOhm | 0.5 | -0.347 | -0.352 |
| tt | 100 kOhm | 0.6 | +0.340 | +0.033 |
| tt | 100 kOhm | 0.7 | +0.295 | +0.065 |
| ss_cold | 75.1 Ohm, first sizes | 0.6 | -0.503 | -0.503 |
| ss_cold | 75.1 Ohm, first sizes | 0.65 | -0.353 | -0.372 |
| ss_cold | 75.1 Ohm, first sizes | 0.7 | -0.641 | -0.658 |

Model and transient agree in sign at every point. Where the common mode decays they agree within
0.13 1/ns. With the midpoint at 100 kOhm the kicked common mode is already at 55 to 104 mVpp from 6 to 10 ns
and grows only as far as its swing allows, so the two rates there compare in sign only.

The common mode flips from growing to decaying as the midpoint rises from 69 to 147 Ohm at tt, VCTRL
0.6 and 0.7 V, and grows again with the midpoint floating. The first sizes' midpoint is too low at tt
from VCTRL 0.6 V. In the transients of "The differential core and its buffers" the common-mode
ratio stayed under 1.0e-3 there all the same. Those runs start with 40 mV differential, so the
differential mode, growing at 0.9 1/ns, takes the swing before the common mode, growing at
0.03 1/ns, shows. In a core kicked in common mode alone, as the row cm_decay_ns kicks it, the common mode grows.

## The fifteen corners

Run: `make modes-runs` (build/modes/scan.txt), the first sizes at VCTRL 0.4 to 0.8 V in 0.1 V
steps, 75 points.

| corner | differential pair grows at VCTRL (V) | predicted f0 there (GHz) | common mode grows at (V) | cm_decay_ns above 30 at (V) |
|---|---|---|---|---|
| tt | 0.5 to 0.8 | 1.582 to 2.503 | 0.6, 0.7 | |
| tt_cold | 0.6 to 0.8 | 1.985 to 2.643 | 0.6, 0.7 | |
| tt_hot | 0.5 to 0.7 | 1.567 to 2.044 | | 0.6 (49.7 ns) |
| ss_cold | 0.6, 0.7 | 1.683 to 2.076 | | |
| ss_hot | 0.5 to 0.7 | 1.332 to 1.854 | | |
| ss_cold_bcs | 0.6, 0.7 | 1.817 to 2.255 | | |
| ss_hot_bcs | 0.6, 0.7 | 1.748 to 2.007 | | |
| ff_cold | 0.5 to 0.8 | 1.863 to 2.948 | 0.6, 0.7 | 0.8 (56.5 ns) |
| ff_hot | 0.5 to 0.7 | 1.790 to 2.215 | | 0.6 (34.4 ns) |
| ff_cold_wcs | 0.5 to 0.8 | 1.727 to 2.707 | 0.6, 0.7 | |
| ff_hot_wcs | 0.4 to 0.7 | 1.368 to 2.041 | | 0.5 (48.1 ns), 0.6 (55.9 ns) |
| sf_cold | 0.6, 0.7 | 1.874 to 2.287 | | 0.7 (49.0 ns) |
| sf_hot | 0.5 to 0.7 | 1.483 to 1.996 | | |
| fs_cold | 0.5 to 0.8 | 1.650 to 2.740 | 0.6, 0.7 | |
| fs_hot | 0.5 to 0.7 | 1.642 to 2.084 | | 0.6 (77.7 ns) |

The common mode grows at the cold corners with fast NMOS or typical devices (tt, tt_cold, ff_cold,
ff_cold_wcs, fs_cold), at VCTRL 0.6 and 0.7 V, in 10 of the 75 points. Where it decays, it takes
over 30 ns at 7 more. The midpoint alone does not mend it. With the midpoint at 4 um x 2 um,
x 3.6 um and x 6 um (about 147, 251 and 406 Ohm at tt, build/modes/scan_midpoint.txt) the tt and
tt_cold points decay, but ff_cold at 0.7 V and ff_cold_wcs at 0.6 and 0.7 V grow at each length,
and fs_cold at 0.7 V takes 60 to 466 ns at the two longer ones. The common-mode loop of each
gyrator is too strong there for a lossy tank branch to hold, which is the sizing loop's work
(gyrator gm and Rf, the tank cap, the midpoint).

## The cross-coupled pair

When the sizes hold a cross-coupled pair on the tank (core.pair), each side has one device with its
drain on this side's X and its gate on the other side's, and the gate of the other side's device on
its X. The half circuit puts both devices in whole between X and a node for the other side's X, and
then holds that node at -v(X) in differential mode and +v(X) in common mode, dropping its own
equation, which is the mirror of X's. In differential mode the pair adds gds - gm at X and its
gate-drain capacitance twice over; in common mode it adds gds + gm, which damps the common mode. A
test builds both sides of the core as one nodal network, with the mirrors' shared diodes, and finds
the union of the two half circuits' roots to 1.6e-14.

Run: `make hand-runs` (build/hand/), the hand-moved design of sizes/vco_hand.toml at tt with the
sizes file's load current of 0.25 mA. benches/core_dmkick_small.sp is benches/core_dmkick.sp with a
fortieth of its kick, 0.01 fC, and the tolerances tightened (reltol 1e-6, vntol 1 nV), since with the
pair the differential mode grows at 1 to 2 1/ns and carries the standard kick out of small signal
inside the windows.

| VCTRL (V) | predicted (GHz) | small kick (GHz) | difference | predicted growth (1/ns) | small kick (1/ns) | standard kick (GHz), its late window's swing |
|---|---|---|---|---|---|---|
| 0.35 | 1.3436 | 1.336 | +0.6% | 0.983 | 0.914 | 1.245, 85 mVpp |
| 0.6 | 1.9986 | 1.984 | +0.7% | 2.006 | 1.983 | 1.776, 640 mVpp |

The modes also give the amplitudes of Y and of the output against X's in that pair, which the cheap
stage takes for the swing at each device's node. The small kick reads them as the ratio of the
differential's rms at each node over six cycles from 2 ns; rms rather than peaks, since a growing
swing's peaks at nodes of another phase fall at other points of its envelope.

| VCTRL (V) | Y / X predicted | small kick | output / X predicted | small kick |
|---|---|---|---|---|
| 0.35 | 3.19 | 3.31 | 0.828 | 0.843 |
| 0.6 | 2.32 | 2.40 | 0.790 | 0.820 |

The common mode cannot be kicked on its own on this core: the differential mode grows out of the
solver's rounding within the run and puts its even harmonics on the common mode. benches/core_cmtied.sp
therefore ties XP to XN through a 0 V source, which leaves the common mode alone, sets X 5 mV over its
operating point as the row's bench does, and reads the last fall of the deviation through 0.5 mV.

| corner, VCTRL 0.6 V | predicted cm_decay_ns | tied transient (ns) |
|---|---|---|
| tt | 26.81 | 26.71 |
| tt_cold | 24.57 | 24.06 |
| ff_cold | 45.20 | 33.73 |

The prediction is the sum of the modes' magnitudes at X, a bound on the envelope. At ff_cold a
lightly damped common-mode pair near 2.4 GHz sits beside the slow real root of the load mirror's gate,
and the bound overstates the decay by a third; tests/misses.md lists the case. Both readings are over
the row's 30 ns there.

## What was not run

- The extracted netlist: the core had no layout then, and its layout has no extraction yet.
- Mismatch, and the real bias: VCTRL, VBB and the two reference currents are ideal in every run.
- The tuning current that Vtune 0.1 and 1.1 V give at each corner, since there is no tuning
  amplifier yet. The runs are at fixed VCTRL; `make modes` in `make check` runs tt and ss_cold at
  0.4 mA.
- The common-mode decay of the own row itself (cm_decay_ns, from a 5 mV `.ic` on the extracted
  block) is not built; the kicked transients above are its schematic stand-in for this check.
