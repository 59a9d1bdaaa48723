# The layouts and their own checks

Each laid-out cell is drawn by a KLayout Python generator in layout/ from sizes/vco.toml, with the
kit's SG13_dev PCells, and built into build/gds/ by `make gds`. Sign-off runs the kit's DRC deck, LVS
and extraction on it. `make layout-checks`, part of `make check`, runs two checks of the project's own
on every laid-out cell.

| check | command | what fails it |
|---|---|---|
| guard rings | `python -m hopline.guard_ring GDS --cell CELL` | a transistor not inside a closed ring of its own tap: ptap round an NMOS, in the substrate or inside its own isolbox, ntap round a PMOS in its n-well |
| latch-up reach and wide-line spacing | `python -m hopline.kit_rules GDS --cell CELL` | LU.b, and M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR |

Both exit 0 when the cell passes, 1 with a line for each violation and its place in the cell's um,
and 2 when the GDS can't be read, the cell is missing or, for the guard rings, holds no transistor.

## Guard rings

A transistor is a gate, GatPoly over Activ, typed as the kit's LVS deck types it: a gate on p-doped
Activ inside NWell is a PMOS, a gate on other Activ outside NWell an NMOS, one in an isolbox among
them. A ring is tap diffusion with a hole, in the device's own well (the substrate, the same isolbox or
the same n-well), with at least one contact under Metal1; the device must lie in the hole. A ring with
one gap in its diffusion encloses nothing, even where its Metal1 is closed. A gate that the kit would
not extract as a transistor, n-type inside NWell or p-type outside it, fails too. Not checked: the
contacts' spacing along the ring and the ring's net.

## Latch-up reach and wide-line spacing

N+ is Activ under neither pSD nor the nSD block, as the kit's design-rule manual defines it (section
5.11), and a substrate tie is pSD Activ in the p-well with a contact over it. Every part of an N+ area
must lie within 20 um of a tie, measured with a round reach. Beside a line wider than the rule's
width, over a parallel run longer than 1 um, the space must be at least 0.22 um on Metal1 (lines over
0.3 um) and 0.24 um on Metal2 to Metal5 (over 0.39 um), 0.6 um where width and run both pass 10 um,
and 5 um on TopMetal2 beside lines over 5 um along more than 50 um. A test holds the rule values and
layer numbers to the kit's own files.

The kit's DRC deck holds all of these rules, but lets four kinds of violation through, each a planted
case in tests/test_kit_rules.py that the deck passes and this check flags (tests/misses.md):

| case | what the kit's deck does |
|---|---|
| N+ from 5 to 25 um off its tie | drops an N+ shape that touches the grown ties anywhere |
| a tie with no contact | takes any pSD Activ in the p-well for a tie |
| N+ 21 um off at 22.5 degrees | grows the ties in 40 octagon steps of 0.5 um, which reach up to 21.6 um between the axes and the diagonals |
| two wide Metal1 lines 0.219 um apart | lets each wide line shield the other in M1.e, and the same in the other wide-line rules |

The same run of the kit's deck flags N+ at 20.01 um and a 0.219 um space beside one wide line, and
passes N+ at 19.99 um. One run of the deck on the seven planted cases, two tables, flat and on one
thread, takes about 2.5 s, most of it the deck loading its layer definitions.

## The gyrator

layout/gyrator.py draws M1 and M2 side by side in one ptap ring, Rf below it. Both own checks pass
on it: its two transistors lie in the ring, its farthest N+ corner stands 1.84 um from the ring, and
it has no Metal1 line wider than 0.3 um. Its schematic holds M2's isolbox since the window attempts,
and its layout draws none yet ("The VCO", section "Sign-off on the schematic").

## The core

layout/vco_core.py draws the core cell vco_core from sizes/vco.toml, the pair and the isolboxes only
where the file holds them, and refuses a varactor, which it does not draw yet. One half is drawn once
and placed mirrored about the cell's vertical axis, so XP and XN are mirror images.

| part | placement |
|---|---|
| M1 of both sides | one row in ABBA order, 34 fingers, neighbouring fingers of one side sharing a drain |
| tuning sources | one ABBA row, 26 fingers |
| cross-coupled pair | ABBAAB, common centroid |
| NMOS rows | one closed ptap ring round all three |
| M2 of each side | in its own isolbox with a ptap ring inside tied to its X, the isolbox's n-well ring on VDDC, the two boxes mirror images |
| Rf | both beside the axis, mirrored |
| loads and their diode | two rows, ABBA over BAAB, the diode's fingers in the middle, in one closed ntap ring |
| tank | the two cmims side by side and mirrored, joined as MID on Metal5, the damping rppd on the axis to VSS |
| IBP's cmim to VDDC | above the loads |

Every row ends in a dummy gate over field at each side, which etches like a finger and is no device
for LVS. The tap rings are drawn from plain layers, since the kit's ptap1 and ntap1 PCells carry labels
that its LVS extracts as devices no schematic holds. XP and XN are labelled on Metal3, VCTRL, IBP and
VDDC on Metal2, VSS on Metal1, and VVAR, which has no device while the core holds no varactor, is a
2 um Metal2 stub. On every layer XP and XN have equal drawn area but on Metal1, where 0.2 um2 of via
pads sit at different track heights.

The cell is 56.70 x 99.53 um, 5643 um2 (`make gds`, 2.4 s), against the stretch row core_area_um2's
20000 um2.

Sign-off's DRC passes it with no error (`signoff run signoff/vco.toml --only drc,lvs,pex`, 7.5 s for
both cells on four cores). A run of the kit's `run_drc.py` with its extra rules (two cores, 52 s) also
reads no error, and its antenna rules none. Its density rules fail, one each of M1.j to M5.j, TM1.c,
TM2.c, AFil.g and GFil.g, as any cell without fill does, and sign-off runs them only on cells marked
for density. Both own checks pass (`make layout-checks`): 76 transistors as the guard-ring check
counts them, each in its closed ring, and no LU.b or wide-line violation.

## LVS and extraction

Sign-off's LVS, Magic and netgen, stops on both cells' schematics: "in the schematic, XGP/XISO uses
isolbox, which is neither a defined subcircuit nor a device of the kit", and its extraction with
"Magic can't extract the isolbox of vco_core: name the project's own netlist as its 'extracted'".
Both stand on the pending list as 'tool:' rows. The project's own stand-in runs the kit's KLayout LVS
deck, which knows the isolbox:

    python -m hopline.kit_lvs GDS --cell CELL --netlist FILE [--netlist FILE ...] --run-dir DIR
    make kit-lvs   # each laid-out cell against its generated netlists

It writes one schematic from the netlists, with each instance of a kit model rewritten as the
element the kit's reader wants (M, C, R, or D for the isolbox), since the reader takes a subcircuit
call of a kit model for an empty circuit and compares nothing. It runs the kit's `run_lvs.py` flat and
reads the verdict from the log's Outcome line and the .lvsdb, which must agree, since `run_lvs.py`
exits 0 on a mismatch too. It exits 0 on a match, 1 on a mismatch with the unpaired devices and nets,
and 2 when it can't judge. The deck compares MOS widths with no tolerance: 2.002 um against 2 um fails.

`make kit-lvs` on the tree of the commit that adds this section:

| cell | seconds | verdict |
|---|---|---|
| vco_core | 4.1 | mismatch: the two isolboxes, drawn 22.34 x 9.11 um (203.5 um2) against the schematic's 21.76 x 5.79 um (126.0 um2) |
| gyrator | 4.7 | mismatch: no isolbox drawn, and the ptap1 ring read as a tap device |

Every other device of the core pairs, and with a scratch schematic that gives the isolbox its drawn
size and its n-well terminal a net of its own the core matches, 19 devices. The sizes file's isolbox
comes from the sizing loop's 1.5 um margin round M2, and leaves a p-well 3.69 um tall, which cannot
hold M2's 2.79 um fingers with their straps, the inner ptap ring and the kit's clearances. The drawn
box adds about 78 um2 of junction on each X that no simulation holds yet: the isolbox in the sizes and
the loop's margin must follow the drawn one, and the block's figures be run again. The kit's deck
also connects the isolbox's n-well terminal to nothing but the device, so the tie to VDDC, which is
drawn, shows in no LVS. tests/test_kit_lvs.py keeps the core's match as a listed miss.

The kit has no KLayout parasitic deck, so the project has no extraction of its own yet, and the
capacitances of XP and XN to ground and to each other, the layout's symmetry figure, are not
extracted. The drawn areas stand in for now: equal on every layer but Metal1.
