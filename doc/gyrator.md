# The gyrator's first sizes: a hand calculation and its operating point

The grounded gyrator of the gyrator paper, Fig. 1: M1 common source (gate X, drain Y), M2 follower
(drain VDDC, gate Z, source X), Rf (rppd) from Y to Z, both bulks at VSS. These are first sizes that
work, from a hand calculation; the sizing loop sizes the cell properly later.

## What sets the sizes

No DC current flows in Rf, so VZ = VY, VX = VGS1 and

    VY = VGS1 + VGS2,      headroom for M1's PMOS load = VDDC - VY = 1.2 V - VGS1 - VGS2

M2's source sits at VX, so its threshold is raised by the body effect. Headroom at ss, -40 C is the
first risk of the plan (architecture, section 3): at 80 um / 0.13 um and 0.5 mA each, the gate of M2
sits at 1.15 to 1.18 V there. The answer taken here is the first option of that section: wide
devices at low overdrive, so that each VGS stays at about its threshold.

1. Overdrive: aim for moderate inversion, gm/ID of about 20 /V, where VGS is within about 20 mV of
   the threshold. With thresholds of about 0.43 V (M1) and 0.47 V (M2, body effect) at tt, and
   0.50 V and 0.55 V at ss, -40 C (read from the runs below), the hand estimate is
   VY = 0.43 + 0.47 = 0.90 V at tt (headroom 0.30 V) and 0.50 + 0.55 = 1.05 V at ss, -40 C
   (headroom about 0.15 V, less the VGS above threshold).
2. Current: 0.35 mA in each device, the low end of the tuning currents of the architecture's spike
   (0.35 to 0.7 mA). A lower current gives less gm and less negative resistance.
3. Width: at gm/ID of 20 /V this device runs at about 3 uA/um, so 0.35 mA needs W of about 120 um,
   drawn as 24 fingers of 5 um at the least length, 0.13 um, for the least capacitance per gm.
   gm = 20 /V x 0.35 mA = 7.0 mS expected.
4. Rf: the paper (section III) finds negative resistance with Rf a few times the output
   resistance of the MOS. Hand: rout1 = 1/gds1, about 3.5 kOhm at this bias, so Rf of about 8 kOhm.
   An rppd of 0.5 um x 15 um is 30 squares: 30 x 260 Ohm/sq = 7.8 kOhm at typical sheet resistance,
   30 x 286 = 8.6 kOhm at wcs (less 1.1% at -40 C by the kit's tc1 of 170 ppm/K).

## The operating point (ngspice)

Run: `make gyrator-op` on 2026-12-24 (ngspice-45, the kit's PSP 103 OSDI models, the first sizes,
now kept in sizes/gyrator_first.toml, which `make gyrator-op` reads). The gyrator in sizes/vco.toml
has since taken the core's starting sizes ("The differential core and its buffers"). The bench, benches/gyrator_op.sp, biases the cell as the paper does, with
ideal current sources: 0.35 mA from VDDC into Y (M1's load) and 0.35 mA out of X (the tuning source);
Rf is read from a copy of it with 0.1 V across it. Corners, from the limits file: tt (mos_tt, res_typ,
cap_typ, 27 C) and ss_cold (mos_ss, res_wcs, cap_wcs, -40 C).

| figure | tt, 27 C | ss, -40 C |
|---|---|---|
| VX (V) | 0.4214 | 0.5165 |
| VY = VZ (V) | 0.8865 | 1.0928 |
| headroom VDDC - VY (V) | 0.3135 | 0.1072 |
| M1 VGS (V) | 0.4214 | 0.5165 |
| M1 VDS (V) | 0.8865 | 1.0928 |
| M1 Vth (V) | 0.4335 | 0.5014 |
| M1 vdss (V) | 0.1311 | 0.1003 |
| M1 gm (mS) | 6.716 | 7.623 |
| M1 gds (uS) | 281.6 | 228.1 |
| M2 VGS (V) | 0.4651 | 0.5763 |
| M2 VDS (V) | 0.7786 | 0.6835 |
| M2 Vth (V) | 0.4737 | 0.5481 |
| M2 vdss (V) | 0.1307 | 0.1025 |
| M2 gm (mS) | 6.734 | 7.210 |
| M2 gds (uS) | 358.6 | 373.4 |
| Rf (kOhm) | 7.757 | 8.447 |

## Against the hand calculation

- gm/ID at tt is 6.716 / 0.35 = 19.2 /V, the moderate inversion aimed at; gm is within 5% of the
  hand 7.0 mS at tt and within 9% at ss, -40 C.
- VY at tt is 0.887 V against the hand 0.90 V. At ss, -40 C it is 1.093 V against the hand 1.05 V:
  the hand figure left out VGS above threshold (15 mV for M1, 28 mV for M2 there).
- rout1 = 1/gds1 = 3.55 kOhm at tt, so Rf / rout1 = 2.2, in the range the paper needs.
- Rf is 7.76 kOhm at tt against the hand 7.8 kOhm, and 8.45 kOhm at ss, -40 C (wcs) against 8.5.
- Both devices are in saturation at both corners: VDS is at least 0.68 V, vdss at most 0.13 V.

## Headroom left for M1's load

0.31 V at tt and 0.11 V at ss, -40 C. A PMOS current source from VDDC needs its own saturation voltage, about
0.1 V at this overdrive, so at ss, -40 C the load sits at the edge of saturation: the risk stays open
for the core (plan:cell:vco_core), where the load is drawn and its corners run. The options left are
those of the architecture, section 3: the load in deep saturation (a low-voltage cascode or a
resistor), or M2's bulk tied to its source inside an isolbox.
