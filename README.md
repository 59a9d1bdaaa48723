# hopline

A Python sizing tool for active-inductor oscillators on IHP SG13G2, proved by a differential VCO with
no spiral inductor (the oscillator of a charge-pump PLL), laid out and signed off over corners and
mismatch, then the PLL's charge pump. The plan is in the project's architecture; the specification is
in `signoff/vco.limits.toml` and `signoff/chargepump.limits.toml`, locked copies that are never edited.

Built so far: the grounded gyrator cell (the gyrator paper, Fig. 1), from its sizes (`sizes/vco.toml`)
to its netlist (`cells/gyrator.spice`), its layout (`layout/gyrator.py`) and sign-off of its DRC, LVS
and extraction; and the gyrator's small-signal model (the paper's Table I and test (6)) fed from the
ngspice operating point at any corner of the specification:

    hopline model --corner tt       # operating point, model parameters, the band where (6) holds

What is not built yet is listed in `signoff/pending`.

## Two commands

    make run      # the main job: netlists from the sizes, layouts, then the whole sign-off
    make check    # the tests: pytest, every netlist and layout from source, the whole sign-off, the pending list

`make check` is what CI runs (`.ci/run` makes a venv, installs the package with `pip install ".[test]"`
and runs it). Run both from the project's root in a venv with the package installed:

    python3 -m venv .venv && . .venv/bin/activate && pip install ".[test]"
    make check PYTHON=python

Other targets: `make netlists` (build/cells/), `make cells` (rewrites the committed cells/ after a
resize), `make gds` (build/gds/), `make test` (pytest alone), `make gyrator-op` (`hopline model` at tt
and ss -40 C, behind docs/gyrator.md and docs/model.md).

## What it needs from the machine

- ngspice 45 with the kit's OSDI models (PSP 103, r3_cmc), run with PDK=ihp-sg13g2
- KLayout (klayout -zz) with the kit's SG13_dev PCells, `$PDK_ROOT/ihp-sg13g2`
- Magic and netgen, which sign-off uses for extraction and LVS
- `signoff`, the project's sign-off command. Its last line decides: only **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means every failure is on the pending list, `signoff/pending`, which `make check`
  prints; SIGNOFF FAIL fails CI.
- Python 3.11 with numpy, scipy, optuna, spicelib (installed by pip from pyproject.toml)

## What CI does

`.ci/run` on a clean clone: a venv, `pip install ".[test]"`, then `make check`: pytest, the netlists
and layouts built from source, `signoff run signoff/vco.toml` whole (lock, drc, lvs, pex, spec,
rebuilt, faults), failing when it fails, and the pending list printed.

## Layout of the project

| folder | what |
|---|---|
| hopline/ | the tool: sizes reader, netlist generator, corners, batch ngspice, operating point, model |
| sizes/ | sizes files, the one source of every device size |
| cells/ | generated SPICE subcircuits, committed |
| layout/ | KLayout Python generators, one a cell |
| benches/ | ngspice decks |
| signoff/ | sign-off configuration, locked limits, pending list |
| docs/ | hand calculations, review table, budget |
| tests/ | pytest; tests/cases/ own inputs, tests/faults/ planted faults |
