# The project's review table

Each finding of the design review of the architecture (R1 to R13), the test or run that covers it
in this project, and its status. "Not built yet" names the step of the plan (architecture,
section 10) that will cover it.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | start-up figure passed an oscillator that never starts | start-up bench and its tests on synthetic traces (flat, decaying, still growing, known start); fault rf_cut | not built yet: step 5 (benches), fault with step 6 |
| R2 | one mis-sized tank cap may not move HD2 | the tank-cap study on schematic and extracted netlists, before fault tank_cap_missized goes in | not built yet: step 5 |
| R3 | DC-coupled follower buffers had no headroom | vco_buf netlist, AC-coupled, and the swing row at every corner | not built yet: steps 4a and 5 |
| R4 | faults on sizes and layout had no build step | each such [[fault]] names `build = "make netlists gds"` (or `make gds`); the Makefile builds build/cells/ and build/gds/ from the sources with relative paths, and sign-off reads those | targets exist (this step); no such fault is planted yet |
| R5 | a coarse Vtune grid under-reports the KVCO ratio | tuning bench on the 0.05 V grid; band tool test with an analytic curve of true ratio 3.3 that must fail | not built yet: steps 4a and 5 |
| R6 | no corner held the start-up worst case | the 15 corners of the locked limits, ss and ff with both passive extremes; `signoff run` checks the lock | the limits file is included unchanged (lock check, this step); benches not built yet |
| R7 | a fixed Vtune-to-gate map leaves the range dead at extreme corners | tune_amp with the replica reference; cheap stage of the sizing loop tests (6) at both Vtune ends | test (6) and its bands are built (hopline/model.py, tests/test_model.py, step 1); the amplifier and the loop not yet: steps 4a and 4b |
| R8 | faults run on one core each, serially | per-deck budgets on the extracted netlist in docs/budget.md | budget of this step's whole run recorded; deck budgets not built yet: step 5 |
| R9 | phase noise from a spectrum needs a 10 us run | period-jitter bench against .noise on a static case | not built yet: stretch step 9 |
| R10 | the tuning deck restarted the oscillator at every point | one transient per corner from `.ic` | not built yet: step 5 |
| R11 | the sizing loop could not converge in one work item | cheap OP/AC stage, trial counts from a measured trial time | not built yet: step 4b |
| R12 | the layout step did not fit one work item | layout split into four steps | this step lays out the gyrator alone; the rest: step 6 |
| R13 | the charge pump could never be signed off | the binding row systematic_mismatch_pct in the locked chargepump limits | the locked file holds the row and `signoff validate` reads it; the charge pump is not built yet (second ring) |

Lesser points of the review:

| point | status |
|---|---|
| core nodes XP and XN everywhere | not built yet (vco_core) |
| core current printed as a magnitude | not built yet (tuning bench) |
| own .spiceinit with the kit's osdi lines | hopline/spice.py writes one into each run folder, with the kit's OSDI files by full path and one thread (tests/test_spice.py) |
| tank midpoint DC path | not built yet (vco_core) |
| [[rebuilt]] against a separately built netlist | signoff/vco.toml compares the committed cells/*.spice with build/cells/*.spice, which `make netlists` writes in CI from the sizes file (this step) |
| kick through a port or `.ic` without uic | not built yet (start-up bench) |
| MIM top plate first in the schematic | not built yet (vco_core) |
| hd2_pass 0 for a sample that does not oscillate | not built yet (hd2 bench) |
| a hung ngspice is a failure | hopline/spice.py raises on a time-out, an error and a run that prints no figure (tests/test_spice.py, tests/test_op.py) |
| HD2 Monte Carlo signed off at tt, said in the datasheet | not built yet (datasheet) |
| trnoise does not repeat: phase noise gates nothing | the locked row is a stretch row |
| load headroom at ss, -40 C | measured for the gyrator with ideal bias: 0.107 V (docs/gyrator.md); the load itself is not built yet |
