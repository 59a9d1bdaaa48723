# Time budget of the sign-off run

Measured on this machine (8 cores; the 2-core figures under `taskset -c 0,1`) on 2026-12-24, on the
tree of commit 0b3cb4c (the gyrator cell, its layout, the small-signal model and the fault
model_sign_inverted). Wall-clock seconds, one run each:

| what | 8 cores | 2 cores |
|---|---|---|
| `signoff run signoff/vco.toml`, whole (lock, drc, lvs, pex, spec, rebuilt, faults) | 6.4 s | 9.6 s |
| `make gds` (KLayout, the gyrator) | 2.4 s | 2.3 s |
| `python -m pytest -q` (60 tests, ngspice runs among them) | 3.1 s | 3.0 s |
| `make check`, all of it | 12.1 s | 15.2 s |

The run is short because only the gyrator is laid out and no bench runs yet: every spec row fails
at once for want of its bench and stands on the pending list. The architecture's budget (section 6)
for a whole run with the benches is 25 minutes on 8 cores and 45 on 2; the deck budgets are
measured when the benches exist.

## The study of the model against ngspice AC

`make compare` and `make compare-parasitics` on the tree of the commit that adds "The gyrator's
model against an ngspice AC sweep", one run each, the 2-core figures under `taskset -c 0,1` with
`WORKERS=2`:

| what | 8 cores | 2 cores |
|---|---|---|
| `make compare`, all of it (netlists, layout, extraction and both runs) | 1 min 9 s | 3 min 43 s |
| its run A, `hopline compare` (36 cases of 46 points, and their operating points) | 5.1 s | 7.3 s |
| its run B, `hopline compare --band-search` (1140 cases of 491 points) | 57.9 s | 211.5 s |
| each of the three extracted variants of `make compare-parasitics` | 2.5 to 2.7 s | not run |

## The core's runs

`make core-runs` on the tree of the commit that adds "The differential core and its buffers", one
run on 8 cores with `WORKERS=8`, took 2 min 33 s. It makes 109 transient runs of the core bench
(five corners of 20 VCTRL points, the floating midpoint's 3 and the NMOS followers' 2 at each of
three corners) and 6 AC runs of the buffer bench. It was not timed on 2 cores.

## The modes' runs

`make modes-runs` on the tree of the commit that adds "The oscillation modes of the core", one run on
8 cores with `WORKERS=8`, took 142.7 s. It makes 121 operating points of `hopline modes` one after
another (each about 0.6 s), 23 kicked transients and 7 transients of the core bench.
