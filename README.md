# hopline

A Python sizing tool for active-inductor oscillators on IHP SG13G2, proved by a differential VCO with
no spiral inductor (the oscillator of a charge-pump PLL), laid out and signed off over corners and
mismatch, then the PLL's charge pump. The plan is in the project's architecture; the specification is
in `signoff/vco.limits.toml` and `signoff/chargepump.limits.toml`, locked copies that are never edited.

Built so far: the grounded gyrator cell (the gyrator paper, Fig. 1), from its sizes (`sizes/vco.toml`)
to its netlist (`cells/gyrator.spice`), its layout (`layout/gyrator.py`) and sign-off of its DRC, LVS
and extraction; the gyrator's small-signal model (the paper's Fig. 2 with each device's own
capacitances, and test (6)) fed from the ngspice operating point at any corner of the specification; the model's comparison with an
ngspice AC sweep of the schematic and the extracted cell; and the netlists of the differential core
(`cells/vco_core.spice`: two gyrators, PMOS loads, tuning sources, a series tank with a damped
midpoint) and its AC-coupled buffers (`cells/vco_buf.spice`), with a transient bench of the two;
the core's small-signal roots in differential and common mode, with a cross-coupled pair on the tank
when the sizes hold one; the band tool, which takes each corner's tuning points to its band, the
overlap of all corners and the KVCO ratio; the sizing loop over the core's and buffers' sizes at every
corner, with the pair and M2's isolbox as choices; and the netlists of the bias cell
(`cells/bias.spice`), the tuning amplifier (`cells/tune_amp.spice`) and the top cell (`cells/vco.spice`),
with the comparison of the block's own tuning map against the sizing benches' ideal one; sign-off's
tuning and common-mode benches on the block's schematic; and the core's layout (`layout/vco_core.py`)
with the project's own guard-ring, kit-rule and LVS checks:

    hopline model --corner tt       # operating point, model parameters, the band where (6) holds
    hopline compare                 # the model against an ngspice AC sweep, schematic and extracted
    hopline compare --band-search   # bias and Rf that hold (6) over 1.5 to 1.9 GHz
    hopline deck DECK --corner tt   # a gyrator bench at a corner, its figures printed
    hopline core --corner tt --vctrl 0.6   # the core and buffers from .ic at the map's load current: f0, swing, common mode, current
    hopline core --fixed-bias --corner tt --vctrl 0.6   # the same at the sizes file's own load current
    hopline core --bench buffer_ac --corner tt --vctrl 0.6   # the buffers' gain and input load
    hopline modes --corner tt --tune 0.4   # roots of both modes, predicted f0, common-mode decay
    python -m hopline.band POINTS.toml      # bands, overlaps and KVCO ratio from tuning points
    hopline size --refine --write          # the sizing loop over all fifteen corners, its best into sizes/vco.toml
    hopline size --show 722 --write        # one trial of the study through both stages, into sizes/vco.toml
    hopline size --show 722 --size core.tuning.reference=rppd   # the same trial with a setting over it
    hopline size --show sizes/vco_hand.toml   # a sizes file as it stands through both stages
    hopline negative --sizes sizes/vco_window_map_refined.toml   # the Rf that cuts the gyrator's negative Re(Zin), the pair's share
    hopline map --corners tt ss_cold   # the block's own map from its bias and tuning amplifier against the ideal one
    hopline bench tuning --corner tt   # one of the block's sign-off benches and its post-script, outside sign-off
    hopline bench cmtied --corner tt --param vtune=0.6   # the common-mode half circuit, XP tied to XN
    hopline bench bias_pin --corner tt --param cpin=10p   # the bias with a capacitance beside the resistor on RBIAS

`hopline size` takes the sizes file given with `--sizes` as its first trial, as near as the space's ranges
allow, and exits 1 when no trial was scored, so that there is nothing to refine or write.
`hopline modes` exits 0 when the differential mode has one growing pair and the common mode no
root in the right half-plane, 3 when not, and 2 on input it cannot read. `hopline map` exits 1 when
the real map leaves the ideal one by more than the sizing loop's grid at some corner, or the pair's
copy leaves the tuning source's replica under half of their sum.

The sizing loop's map sets VCTRL where M2's own gm, with the cross-coupled pair's current through it,
meets the target. The block's bias cell and tuning amplifier are built for either reference: with the
rppd, two constant-gm loops; with the pin RBIAS, one loop against the outside resistor. With a pair in
the sizes, a copy of the pair's current is taken out of the tuning source's replica, and the bias sinks
the tails' current for PMOS followers. sizes/vco.toml holds the block as delivered, the fourth
attempt's best with the pin, PMOS followers and the pair (`make size-hardware` reruns the attempt);
trial 722 (rppd, NMOS followers, no pair) stays in sizes/vco_trial722.toml.

What is not built yet is listed in `signoff/pending`.

## Two commands

    make run      # the main job: netlists from the sizes, layouts, then the whole sign-off
    make check    # the tests: pytest, every netlist and layout from source, the own layout checks, the whole sign-off, the pending list

Both make a venv in `.venv` when there is none and install the package into it with
`pip install ".[test,dev]"`, then use it. They are run from the project's root and need nothing else
typed. `make run` ends with sign-off's last line. It leaves the netlists in build/cells/, the
layouts in build/gds/ and sign-off's folders in build/; it never rewrites the committed cells/.

Other targets: `make netlists` (build/cells/), `make cells` (rewrites the committed cells/ after a
resize, the one explicit resize step), `make gds` (build/gds/: the gyrator and the core), `make
layout-checks` (the own guard-ring and kit-rule checks on each layout, part of `make check`), `make
kit-lvs` (the own LVS of each layout on the kit's KLayout deck, into build/kit_lvs/, the runs behind "The
layouts and their own checks"), `make test` (pytest alone),
`make gyrator-op` (`hopline model` at tt, ss_cold and ss_cold_bcs on the first sizes,
sizes/gyrator_first.toml, the runs behind "The gyrator's first sizes" and "The gyrator's
small-signal model"), `make compare` and `make compare-parasitics` (the runs behind "The gyrator's
model against an ngspice AC sweep", which extract the gyrator and rewrite the plots in
doc/model_vs_ac/core/), `make model-coefficients` (rewrites hopline/model_coefficients.py from its
derivation in sympy), and `make core-runs` (the core and buffers over VCTRL at five corners, the
floating midpoint and the NMOS followers, the runs behind "The differential core and its buffers",
into build/core/), `make modes` (`hopline modes` at tt and ss_cold, part of `make check`) and `make
modes-runs` (the runs behind "The oscillation modes of the core", into build/modes/), both on the
core's first sizes in sizes/vco_first.toml, and `make size` (the sizing loop and its refinement,
journals under build/size/, so that a stopped run resumes), `make size-isolbox` (the same with M2 in
an isolbox in every trial), `make size-pin-varactor` (the same with the bias reference on the pin
RBIAS and a varactor pair in every trial) and `make size-compare` (the loop against plain TPE on one
budget), the runs behind "The sizing loop", `make hand-runs` (the hand-moved design in
sizes/vco_hand.toml and sizes/vco_hand_cm.toml through both stages, and the modes with the pair against
a small kick and a common mode with XP and XN tied, into build/hand/, the runs behind "The pair and
the isolbox in the loop" and "The cross-coupled pair"), `make size-window-vss`, `make size-window` and
`make size-window-refine` (the three window attempts from sizes/vco_hand_cm.toml), `make size-window-map`
(a fourth over the map, the tank and the pair) and `make rf-cut-runs` (the rf_cut study on the window's
best, into build/rf_cut/), the runs behind "The window attempts", `make vco-map` (`hopline map` at all fifteen corners
on sizes/vco.toml and on the window attempts' best, into build/vco_map/ and build/vco_map_window/, the
runs behind "The VCO"), and `make window-runs` (the window attempts' best through both stages on the
loop's map and its block's tuning bench at every corner, into build/window/, the runs behind "The
window's best on the hardware's map" in "The sizing loop" and "The block on the pin reference" in "The
VCO").

## What it needs from the machine

| target | needs |
|---|---|
| all | python3 with venv and pip, and network access to the package index the first time; `PDK_ROOT` naming the folder of the kits, with ihp-sg13g2 in it |
| `make test`, `make gyrator-op`, `make core-runs`, `make modes`, `make modes-runs`, `make size`, `make size-isolbox`, `make size-pin-varactor`, `make size-compare`, `make hand-runs`, `make vco-map`, `make window-runs` | ngspice 45 with the kit's OSDI models (PSP 103, r3_cmc); hopline sets PDK=ihp-sg13g2 for its runs |
| `make gds`, `make layout-checks`, `make kit-lvs` | KLayout (`klayout -zz`) with the kit's SG13_dev PCells; the kit's KLayout LVS deck for `make kit-lvs` |
| `make run`, `make check` | all of the above, with Magic and netgen, which sign-off uses for extraction and LVS, and `signoff`, the project's sign-off command |

`signoff` is a tool the project needs, not part of it. Its last line decides: only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which
`make check` prints; SIGNOFF FAIL fails CI. The Python packages (numpy, scipy, optuna, spicelib,
matplotlib, klayout, pytest) come from pyproject.toml.

## What CI does

`.ci/run` on a clean clone runs `make check`: the venv, pytest, `hopline modes` at tt and ss_cold
(printed; it stops the check only when it cannot run), the netlists and layouts built from source, the own
layout checks, `signoff run signoff/vco.toml` whole (lock, drc, lvs, pex, spec,
rebuilt, faults), failing when it fails, and the pending list printed.

## Layout of the project

| folder | what |
|---|---|
| hopline/ | the tool: sizes reader, netlist generator, corners and rows, batch ngspice, operating point, model, the core bench and its trace reader, the modes' roots, the band tool, the sizing loop |
| sizes/ | sizes files, the one source of every device size, and the sizing loop's search space |
| cells/ | generated SPICE subcircuits, committed |
| layout/ | KLayout Python generators, one a cell |
| benches/ | ngspice decks |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | hand calculations, studies, the design review table, budget |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ planted faults |
