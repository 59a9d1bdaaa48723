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

The same study at the core's sizes and the rerun at the first sizes, with each device's own
capacitances, on the tree of commit c4047ea, one run each on 8 cores with `WORKERS=8`; 2 cores were
not run:

| what | 8 cores |
|---|---|
| `make compare` at sizes/vco.toml, all of it (netlists, layout, extraction and both runs) | 47 s |
| `hopline compare` at sizes/gyrator_first.toml, schematic and extracted | 5 s |
| `hopline compare --band-search` at sizes/gyrator_first.toml | 39 s |

## The core's runs

`make core-runs` on the tree of the commit that adds "The differential core and its buffers", one
run on 8 cores with `WORKERS=8`, took 2 min 33 s. It makes 109 transient runs of the core bench
(five corners of 20 VCTRL points, the floating midpoint's 3 and the NMOS followers' 2 at each of
three corners) and 6 AC runs of the buffer bench. It was not timed on 2 cores.

## The modes' runs

`make modes-runs` on the tree of the commit that adds "The oscillation modes of the core", one run on
8 cores with `WORKERS=8`, took 142.7 s. It makes 121 operating points of `hopline modes` one after
another (each about 0.6 s), 23 kicked transients and 7 transients of the core bench.

## The sizing loop

Runs on the tree of the commit that adds the runs of "The sizing loop", one run each, on 8 cores.
Three of them shared the machine, so their times are upper bounds.

| what | workers | wall clock | per trial |
|---|---|---|---|
| attempt 5, `hopline size --workers 8`, 800 trials, all pruned, alone on the machine | 8 | 20 min 21 s | 1.5 s |
| attempt 6, `make size-isolbox WORKERS=3`, 300 trials, all pruned, beside the comparison | 3 | 16 min 18 s | 3.3 s |
| `make size-compare WORKERS=5`, the method's 80 trials, all pruned, beside attempt 6 | 5 | 2 min 46 s | 2.1 s |
| the same, the baseline's 80 trials, 544 transient runs, partly beside attempt 6 | 5 | 21 min 13 s | 15.9 s |
| `hopline size --show 722 --write`, both stages at fifteen corners, beside the comparison | 2 | about 4 min | |

A transient stage of fifteen corners is fifteen runs of benches/size_tran.sp. `make test` runs a
smoke study of two trials at tt only, never the search.

## The band over corners

Runs of "The sizing loop", section "The band over corners", one each, on 8 cores shared two at a
time, so their times are upper bounds. The cheap stage now judges thirteen points of the map at each
corner, and the transient stage's run, benches/size_tran.sp, lasts 460 ns over thirteen points
instead of 220 ns over five.

| what | workers | wall clock | per trial |
|---|---|---|---|
| attempt 9, `make size-pin-varactor WORKERS=4`, 600 trials, all pruned, beside attempt 11 | 4 | 25 min 54 s | 2.6 s |
| attempt 11, 400 trials, all pruned, beside attempt 9 | 4 | 17 min 59 s | 2.7 s |
| attempt 10, 400 trials, all pruned, beside the comparison | 3 | 21 min 16 s | 3.2 s |
| `make size-compare WORKERS=5`, the method's 80 trials, all pruned, beside attempt 10 | 5 | 2 min 34 s | 1.9 s |
| the same, the baseline's 80 trials, 984 transient runs, beside attempt 10 for 20 minutes | 5 | 51 min 53 s | 38.9 s |
| `hopline size --show 571 --write`, both stages at fifteen corners | 8 | 42 s | |
| `hopline size --show 280 --write`, both stages at fifteen corners, beside the comparison | 3 | about 1.5 min | |

## The VCO's map

`make vco-map` on the tree of the commit that adds "The VCO", on 8 cores with `WORKERS=8`, took 3.5 s:
fifteen DC sweeps of the block over 21 points of VTUNE, and for each corner the sizing loop's two
sweeps for the ideal map and one more for the real map's load current. tests/test_vco_map_grid.py runs
the same fifteen corners one after another in about 17 s.

## The block's sign-off benches on the schematic

`signoff run signoff/vco.toml --only spec` on the tree of the commit that adds "Sign-off on the
schematic", 8 cores, took 6 min 19 s: fifteen tuning runs and 45 common-mode runs.

| deck run | one run at tt, one core |
|---|---|
| tuning (700 ns, 21 points, then the DC sweep of VTUNE) | 148 s with sign-off, 216 s through `hopline bench` beside sign-off's run |
| cmkick (one Vtune point, operating point and 80 ns) | about 17 s |

The block's transient runs at about 0.2 s a nanosecond, three times the core's with ideal bias. At
that rate the start-up bench's 45 runs of up to 400 ns would take about an hour on one core, which is
why it is not in sign-off yet.

`.ci/run` on a clean clone of the same tree, which ends in the whole sign-off, took 7 min 39 s on 8
cores (sign-off's spec check 368 s) and 24 min 20 s on 2 (`taskset -c 0,1`, the spec check 1369 s).

## The pair and the isolbox in the loop

On the tree of the commit that adds "The pair and the isolbox in the loop" to "The sizing loop", one
run each.

| what | 8 cores | 2 cores |
|---|---|---|
| `.ci/run` on a clean clone with an empty HOME, whole | 15 min 7 s | 39 min 55 s |
| its pytest (559 passed, 14 strict xfails) | 154 s | 162 s |
| its sign-off spec check | 694 s | 2179 s |
| `make hand-runs WORKERS=8`, both stages on two sizes files and the modes' cross-checks | 3 min 20 s | not run |

The change adds about 45 s of tests, most of it the cheap stage of the two hand-moved sizes files at
fifteen corners on two workers (about 22 s) and two transients with XP and XN tied (about 24 s). The
sign-off decks and the cells they run are the same as on the tree of "Sign-off on the schematic", and
its spec check took 694 s here against 368 s there: the machine ran slower. One cmkick run at tt,
VTUNE 0.6 V, through `hopline bench` on a free core took 29.7 s, against about 17 s in the table of
"The block's sign-off benches on the schematic". The 2-core run stays inside CI's 60 minutes with 20
to spare at this speed.

## The window attempts

The runs behind "The window attempts" in "The sizing loop", one each, on the tree of the commit that
adds that section. The studies shared the machine, as the table says, so a time is that of its run
beside the others and not alone.

| what | workers | wall clock | per trial |
|---|---|---|---|
| attempt 12, `make size-window-vss WORKERS=3`, 400 trials, all pruned, beside attempt 13 | 3 | 34 min 6 s | 5.1 s |
| attempt 13, `make size-window WORKERS=5`, 60 trials, 36 through the transient stage (540 transient runs), beside attempt 12 | 5 | 56 min 32 s | 56.5 s |
| attempt 14, `make size-window-refine WORKERS=8`, 40 evaluations, all through the transient stage | 8 | 34 min 5 s | 51.1 s |
| attempt 15, `make size-window-map WORKERS=6`, 40 trials, 36 through the transient stage, beside the pytest run and the shows | 6 | 47 min 5 s | 70.6 s |
| attempt 16, `make size-window-map-refine WORKERS=8`, 20 evaluations, all through the transient stage | 8 | 18 min 2 s | 54.1 s |
| `hopline size --show` on each best, both stages at fifteen corners, beside a study | 2 | 3 min 16 s to 3 min 33 s | |
| `make rf-cut-runs WORKERS=2`, `hopline negative` at fifteen corners and the best at tt and ss_cold_bcs with Rf cut | 2 | 1 min 15 s on attempt 14's best beside attempt 15, 1 min 23 s on attempt 16's beside a show | |

A transient stage costs 15 transient runs of 20 to 45 s each on one core. The change adds 24 s of
tests on 8 cores (tests/test_window.py and tests/test_negative.py together): the cheap stage of
sizes/vco_window_map_refined.toml at fifteen corners on two workers takes 7 s, and one run of `hopline
negative` at tt 11 s.

`.ci/run` on a clean clone with an empty HOME, on the tree with attempt 16's best, one run each:

| what | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 12 min 43 s | 39 min 41 s |
| its pytest (610 passed, 15 strict xfails) | 122 s | 166 s |
| its sign-off spec check | 605 s | 2166 s |

The 2-core run stays inside CI's 60 minutes with 20 to spare.

## The pair's share and the pin's bias

The runs behind "The bias on the pin reference", "The pair's share" and "The pin design's block on the
tuning bench" in "The VCO", and "The window's best on the hardware's map" in "The sizing loop", one
each, on the tree of the commits that add those sections.

| what | cores | wall clock |
|---|---|---|
| `make window-runs WORKERS=8`, whole: the show, then the block's tuning bench at fifteen corners, eight at a time | 8, alone | 7 min 40 s |
| `hopline size --show` of the window attempts' best, both stages at fifteen corners | 6 (`taskset -c 2-7`), beside the 2-core CI run | 1 min 46 s |
| `make vco-map WORKERS=6`, both designs at fifteen corners | 6 (`taskset -c 2-7`), beside the 2-core CI run | 16.7 s |

One tuning bench run of the pin design's block at tt took 2 min 53 s on one core beside a `hopline
size --show` on five, about the 148 s that trial 722's block took in sign-off. The change adds about
75 s of tests on one core: tests/test_vco_map_grid.py runs the pin design's map at fifteen corners
(about 2.5 s each), and tests/test_vco_map_hand.py the pin design's operating point, its EN test and
its start of VCTRL at tt (the last 18.6 s). The cm_ratio of hopline.trace now fits each candidate tone
over the two halves of its window, about 10 ms a window against 3.8 ms, so a tuning bench's
post-script takes about 0.2 s more.

`.ci/run` on a clean clone with an empty HOME, on the tree of the commit that adds the pin design's
map column:

| what | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 12 min 21 s | 40 min 17 s |
| its pytest (705 passed, 31 strict xfails) | 169 s | 225 s |
| its sign-off spec check | 520 s | 2129 s |

The 2-core run stays inside CI's 60 minutes with 19 to spare. Its DRC check took 264 s against 5 s on
8 cores. The pin design's block is not in sign-off yet, so the spec check runs trial 722's decks as
before.

## The block of the fourth attempt

Sign-off's decks on the block of sizes/vco.toml, the pin design with the pair and M2 in the isolbox,
on the tree of the commit that adds "Sign-off on the schematic" in "The VCO". A deck run takes one
core, so a run's time is the same on 8 cores and on 2; what the core count changes is how many run
at once.

| deck run | runs in the spec check | one run at tt, one core |
|---|---|---|
| tuning (700 ns, 21 points, then the DC sweep of VTUNE) | 15 | 200.5 s through `hopline bench`, beside four other runs |
| cmtied (one Vtune point, operating point and 80 ns) | 45 | 22.2 s through `hopline bench`, beside four other runs |

`signoff run signoff/vco.toml --only spec` took 8 min 21 s on 8 cores, alone (its spec check 500 s),
against 6 min 19 s for trial 722's block on the same check. `make cm-runs WORKERS=5` (90 bench runs and fifteen of `hopline
modes`) took 6 min 20 s beside a pytest run, and `hopline size --show` of sizes/vco.toml at
ss_cold_bcs alone 30 s on one worker.

`.ci/run` on a clean clone with an empty HOME, on the tree of the commit that adds this section's
first table:

| what | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 13 min 46 s | 35 min 54 s |
| its pytest (721 passed, 46 strict xfails) | 328 s | 289 s |
| its sign-off DRC check, the gyrator | 6 s | 191 s |
| its sign-off spec check, 15 tuning and 45 cmtied runs | 451 s | 1817 s |

The 2-core run stays inside CI's 60 minutes with 24 to spare. At the one-run times above, the spec check's
60 runs hold about 3000 s of tuning and 1000 s of cmtied on one core, which two cores pack into 1817 s.

## The core's layout and the own layout checks

The runs behind "The layouts and their own checks", on one core (`taskset -c 2`) beside the 2-core CI
run, on the tree of the commit that adds this section.

| what | wall clock |
|---|---|
| `make layout-checks`, the two layouts built again and both own checks on each | 4.9 s |
| `make kit-lvs`, the netlists and layouts built again and the kit's KLayout LVS on each cell | 11.5 s |
| tests/test_kit_lvs.py (two real runs of the kit's deck, and the core's match, a listed miss) | about 20 s |
| tests/test_kit_rules.py and tests/test_guard_ring.py, the kit's DRC deck once on the planted cases | about 5 s |

`.ci/run` on a clean clone with an empty HOME, on the tree of the commit that adds the core's layout
and the budget of the fourth attempt's block:

| what | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 14 min 32 s | 36 min 8 s |
| its pytest (823 passed, 51 strict xfails) | 356 s | 338 s |
| its sign-off DRC check, the gyrator and the core | 9 s | 185 s |
| its sign-off spec check | 455 s | 1775 s |
| its sign-off faults check, three faults | 9 s | 12 s |

The 2-core run stays inside CI's 60 minutes with 23 to spare. The kit's DRC deck on 2 cores takes
about as long for both cells as for the gyrator alone, most of it the deck's own start.

## The bias with a capacitance on RBIAS

Sign-off's two benches of the own rows bias_pin_ripple_ua and bias_pin_swing_mvpp, on the tree of
the commit that adds "A capacitance on RBIAS" in "The VCO".

| deck run | runs in the spec check | one run, one core |
|---|---|---|
| bias_pin (the bias alone, 6 us) | 15 | about 5 s with sign-off |
| bias_pin_vco (the block from EN, 602 ns) | 3 | 172 to 196 s with sign-off, beside the rest of its spec check |

`signoff run signoff/vco.toml --only spec` took 11 min 47 s on 8 cores, alone (its spec check 706 s),
against 8 min 21 s before the two benches. The 90 scratch runs of the block from EN behind the
start-up table took 46 minutes on 7 workers, beside other runs.

`.ci/run` on a clean clone with an empty HOME, on the tree of the commit that fills in the HD2 row's
reason and the resistor's tolerance, the two runs at once on separate cores:

| what | 6 cores (`taskset -c 2-7`) | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `.ci/run`, whole | 22 min 52 s | 49 min 0 s |
| its pytest (839 passed, 51 strict xfails) | 370 s | 362 s |
| its sign-off DRC check, the gyrator and the core | 9 s | 15 s |
| its sign-off spec check | 938 s | 2518 s |
| its sign-off faults check, three faults | 14 s | 11 s |

The 2-core run stays inside CI's 60 minutes with 11 to spare, an upper bound since the 6-core run
shared the machine's memory with it. Against the run of the core's layout its spec check grew by
743 s; the three block runs from EN, about 190 s each, take two rounds on 2 cores.
