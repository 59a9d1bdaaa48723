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
