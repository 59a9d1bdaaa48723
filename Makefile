ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder of the process kits, with ihp-sg13g2 in it)
endif

VENV = .venv
PYTHON = $(VENV)/bin/python
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES = sizes/vco.toml
LAYOUT_CELLS = gyrator vco_core
WORKERS ?= 8
# the gyrator's first sizes, behind its first studies
FIRST_SIZES = sizes/gyrator_first.toml
# the core's first sizes, behind the core's runs and the modes' runs
CORE_FIRST_SIZES = sizes/vco_first.toml

.PHONY: all netlists cells gds layout-checks kit-lvs signoff test modes check run clean model-coefficients gyrator-op compare \
  compare-parasitics core-runs modes-runs size size-isolbox size-pin-varactor size-window-vss size-window \
  size-window-refine size-window-map size-window-map-refine size-hardware cm-runs rf-cut-runs size-compare vco-map window-runs hand-runs

all: netlists gds

# venv with the package
# The stamp follows the sources, so that the installed `hopline` command never runs stale code.
$(VENV)/installed: pyproject.toml $(wildcard hopline/*.py)
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet ".[test,dev]"
	touch $@

# netlists that sign-off reads
netlists: $(VENV)/installed
	$(PYTHON) -m hopline.netlist --sizes $(SIZES) --out build/cells

# committed netlists, after a resize
cells: $(VENV)/installed
	$(PYTHON) -m hopline.netlist --sizes $(SIZES) --out cells --out build/cells

gds: $(foreach c,$(LAYOUT_CELLS),build/gds/$(c).gds)

build/gds/%.gds: layout/%.py $(SIZES) FORCE
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$*.py -rd sizes=$(SIZES) -rd out=$@

FORCE:

signoff: netlists gds
	signoff run signoff/vco.toml

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

# The core's small-signal roots at tt and ss_cold. A run that breaks the modes' rule exits 3 and is printed,
# not stopped on, since the rows it foretells (cm_ratio, cm_decay_ns) stand on the pending list; any other
# failure stops the check.
MODES_CORNERS = tt ss_cold
modes: $(VENV)/installed
	for corner in $(MODES_CORNERS); do \
	  $(PYTHON) -m hopline.cli modes --corner $$corner --tune 0.4 || test $$? -eq 3 || exit 1; \
	done

# the project's own layout checks on each laid-out cell: guard rings, latch-up reach and wide-line spacing
layout-checks: $(VENV)/installed gds
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) -m hopline.guard_ring build/gds/$$cell.gds --cell $$cell || exit 1; \
	  $(PYTHON) -m hopline.kit_rules build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# the project's own LVS of each laid-out cell on the kit's KLayout deck, where sign-off's stops on the isolbox;
# not part of check while both cells miss it (tests/misses.md)
kit-lvs: $(VENV)/installed netlists gds
	for cell in $(LAYOUT_CELLS); do \
	  sub=$$(test $$cell = gyrator || echo "--netlist build/cells/gyrator.spice"); \
	  $(PYTHON) -m hopline.kit_lvs build/gds/$$cell.gds --cell $$cell --netlist build/cells/$$cell.spice $$sub \
	    --run-dir build/kit_lvs/$$cell || status=1; \
	done; exit $${status:-0}

check: test modes netlists gds layout-checks
	signoff run signoff/vco.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

run: netlists gds
	signoff run signoff/vco.toml

clean:
	rm -rf build

# Zin's coefficients for Fig. 2 with each device's own capacitances
model-coefficients: $(VENV)/installed
	@mkdir -p build
	$(PYTHON) -m hopline.model_derive > build/model_coefficients.py
	mv build/model_coefficients.py hopline/model_coefficients.py

# operating point and model behind doc/gyrator.md and doc/model.md
gyrator-op: $(VENV)/installed
	$(PYTHON) -m hopline.cli model --corner tt --sizes $(FIRST_SIZES)
	$(PYTHON) -m hopline.cli model --corner ss_cold --sizes $(FIRST_SIZES)
	$(PYTHON) -m hopline.cli model --corner ss_cold_bcs --sizes $(FIRST_SIZES)

# model against ngspice AC, on the schematic and the extracted gyrator
compare: $(VENV)/installed netlists gds
	signoff extract signoff/vco.toml gyrator
	$(PYTHON) -m hopline.cli compare --workers $(WORKERS) --plots doc/model_vs_ac/core
	$(PYTHON) -m hopline.cli compare --band-search --workers $(WORKERS)

# the extracted gyrator without its wiring capacitance, its wiring resistance, and both
compare-parasitics: compare
	grep -v '^Cw' build/extracted/gyrator.spice > build/compare/gyrator_no_wire_c.spice
	awk '/^Rw/ {$$4 = "1e-3"} 1' build/extracted/gyrator.spice > build/compare/gyrator_no_wire_r.spice
	awk '/^Rw/ {$$4 = "1e-3"} 1' build/compare/gyrator_no_wire_c.spice > build/compare/gyrator_no_wire.spice
	for variant in no_wire_c no_wire_r no_wire; do \
	  $(PYTHON) -m hopline.cli compare --workers $(WORKERS) --extracted build/compare/gyrator_$$variant.spice \
	    --run-dir build/compare/$$variant || exit 1; \
	done

# core with its buffers over VCTRL at five corners, the floating midpoint, and NMOS followers
CORE_CORNERS = tt ss_cold ss_cold_bcs ff_hot ff_hot_wcs
VCTRL_STEPS = $(foreach v,0.35 0.375 0.40 0.425 0.45 0.475 0.50 0.525 0.55 0.575 0.60 0.625 0.65 0.675 0.70 0.725 0.75 0.775 0.80 0.85,--vctrl $(v))
FLOATING_MIDPOINT = --size core.damping.w_um=0.5 --size core.damping.l_um=196.7
NMOS_FOLLOWERS = --size buffer.follower.model=sg13_lv_nmos --size buffer.follower.w_um=30 \
  --size buffer.follower.ng=6 --size buffer.tail.model=sg13_lv_nmos --size buffer.tail.w_um=60 \
  --size buffer.tail.ng=12 --size buffer.mirror.model=sg13_lv_nmos --size buffer.bias.vbb_v=1.2
core-runs: $(VENV)/installed
	@mkdir -p build/core
	for corner in $(CORE_CORNERS); do \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --corner $$corner $(VCTRL_STEPS) --workers $(WORKERS) > build/core/$$corner.txt || exit 1; \
	  cat build/core/$$corner.txt; \
	done
	$(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --corner tt --vctrl 0.55 --vctrl 0.6 --vctrl 0.65 $(FLOATING_MIDPOINT) \
	  --workers $(WORKERS) > build/core/floating_midpoint.txt && cat build/core/floating_midpoint.txt
	for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --corner $$corner --vctrl 0.6 --vctrl 0.65 $(NMOS_FOLLOWERS) \
	    --workers $(WORKERS) > build/core/nmos_followers_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --bench buffer_ac --corner $$corner --vctrl 0.6 \
	    >> build/core/nmos_followers_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --bench buffer_ac --corner $$corner --vctrl 0.6 $(NMOS_FOLLOWERS) \
	    >> build/core/nmos_followers_$$corner.txt || exit 1; \
	  cat build/core/nmos_followers_$$corner.txt; \
	done

# the modes' roots against kicked transients at tt and ss_cold, the midpoint's three values at tt, the
# modes' verdict over the fifteen corners, and larger midpoints where the common mode grows
MODES_SCAN_VCTRL = 0.4 0.5 0.6 0.7 0.8
MIDPOINT_147 = --size core.damping.l_um=2
modes-runs: $(VENV)/installed
	@mkdir -p build/modes
	for point in "tt 0.5 0.6 0.65 0.7" "ss_cold 0.6 0.65 0.7"; do \
	  set -- $$point; corner=$$1; shift; steps=""; \
	  for vctrl in "$$@"; do \
	    steps="$$steps --vctrl $$vctrl"; \
	    $(PYTHON) -m hopline.cli modes --sizes $(CORE_FIRST_SIZES) --corner $$corner --vctrl $$vctrl > build/modes/$${corner}_$$vctrl.txt \
	      || test $$? -eq 3 || exit 1; \
	  done; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --bench core_dmkick --corner $$corner $$steps --workers $(WORKERS) \
	    > build/modes/dmkick_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --bench core_cmkick --corner $$corner $$steps --workers $(WORKERS) \
	    > build/modes/cmkick_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --corner $$corner $$steps --workers $(WORKERS) > build/modes/tran_$$corner.txt \
	    || exit 1; \
	done
	for variant in first midpoint_147 floating; do \
	  case $$variant in first) sizes="";; midpoint_147) sizes="$(MIDPOINT_147)";; floating) sizes="$(FLOATING_MIDPOINT)";; esac; \
	  for vctrl in 0.5 0.6 0.7; do \
	    $(PYTHON) -m hopline.cli modes --sizes $(CORE_FIRST_SIZES) --corner tt --vctrl $$vctrl $$sizes \
	      > build/modes/cm_$${variant}_$$vctrl.txt || test $$? -eq 3 || exit 1; \
	  done; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(CORE_FIRST_SIZES) --bench core_cmkick --corner tt --vctrl 0.5 --vctrl 0.6 --vctrl 0.7 $$sizes \
	    --workers $(WORKERS) > build/modes/cmkick_$$variant.txt || exit 1; \
	done
	rm -f build/modes/scan.txt
	for corner in $$($(PYTHON) -c "from hopline import corners; print(*corners.load()[1])"); do \
	  for vctrl in $(MODES_SCAN_VCTRL); do \
	    $(PYTHON) -m hopline.cli modes --sizes $(CORE_FIRST_SIZES) --corner $$corner --vctrl $$vctrl > build/modes/scan_point.txt; \
	    rc=$$?; test $$rc -eq 0 -o $$rc -eq 3 || exit 1; \
	    echo "$$corner $$vctrl exit=$$rc $$(grep -E '^(f_predicted_ghz|dm_growth_per_ns|cm_pair_sigma_per_ns|cm_pair_ghz|cm_decay_ns) = ' \
	      build/modes/scan_point.txt | tr -d ' ' | tr '\n' ' ')" >> build/modes/scan.txt; \
	  done; \
	done
	cat build/modes/scan.txt
	rm -f build/modes/scan_midpoint.txt
	for length in 2 3.6 6; do \
	  for corner in tt tt_cold ff_cold ff_cold_wcs fs_cold; do \
	    for vctrl in 0.6 0.7; do \
	      $(PYTHON) -m hopline.cli modes --sizes $(CORE_FIRST_SIZES) --corner $$corner --vctrl $$vctrl --size core.damping.l_um=$$length \
	        > build/modes/scan_point.txt; \
	      rc=$$?; test $$rc -eq 0 -o $$rc -eq 3 || exit 1; \
	      echo "$$length $$corner $$vctrl exit=$$rc $$(grep -oE 'midpoint [0-9.]+ Ohm' build/modes/scan_point.txt) \
	        $$(grep -E '^(cm_pair_sigma_per_ns|cm_decay_ns) = ' build/modes/scan_point.txt | tr -d ' ' | tr '\n' ' ')" \
	        >> build/modes/scan_midpoint.txt; \
	    done; \
	  done; \
	done
	cat build/modes/scan_midpoint.txt

# the sizing loop, behind "The sizing loop": the search, its refinement, and the comparison with plain TPE.
# The journals under build/size/ let a stopped run resume.
size: $(VENV)/installed
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --refine

# the same space with M2 in an isolbox in every trial, since the search above samples it seldom
SIZE_ISOLBOX_TRIALS = 300
size-isolbox: $(VENV)/installed
	mkdir -p build/size_isolbox
	sed 's/^choices = \["vss", "isolbox"\]/choices = ["isolbox"]/' sizes/vco.space.toml > build/size_isolbox/space.toml
	grep -q '^choices = \["isolbox"\]' build/size_isolbox/space.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space build/size_isolbox/space.toml \
	  --trials $(SIZE_ISOLBOX_TRIALS) --run-dir build/size_isolbox

# the new design in every trial: the reference on the pin RBIAS and a varactor pair, since the search
# above keeps to the first trial's choices
SIZE_PIN_VARACTOR_TRIALS = 600
size-pin-varactor: $(VENV)/installed
	mkdir -p build/size_pin_varactor
	sed -e 's/^choices = \["rppd", "pin"\]/choices = ["pin"]/' \
	  -e 's/^choices = \["sg13_lv_pmos", "none"\]/choices = ["sg13_lv_pmos"]/' sizes/vco.space.toml \
	  > build/size_pin_varactor/space.toml
	grep -q '^choices = \["pin"\]' build/size_pin_varactor/space.toml
	grep -q '^choices = \["sg13_lv_pmos"\]' build/size_pin_varactor/space.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space build/size_pin_varactor/space.toml \
	  --trials $(SIZE_PIN_VARACTOR_TRIALS) --run-dir build/size_pin_varactor $(SIZE_ARGS)

# the window attempts from sizes/vco_hand_cm.toml: the whole space with the pair held and M2's bulk at VSS, then
# the window space round the hand-moved design with the isolbox, then the better of the two refined
WINDOW_VSS_TRIALS = 400
size-window-vss: $(VENV)/installed
	mkdir -p build/size_window_vss
	sed -e 's/^choices = \["vss", "isolbox"\]/choices = ["vss"]/' \
	  -e 's/^choices = \["sg13_lv_nmos", "none"\]/choices = ["sg13_lv_nmos"]/' sizes/vco.space.toml \
	  > build/size_window_vss/space.toml
	grep -q '^choices = \["vss"\]' build/size_window_vss/space.toml
	grep -q '^choices = \["sg13_lv_nmos"\]' build/size_window_vss/space.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space build/size_window_vss/space.toml \
	  --sizes $(HAND_CM_SIZES) --trials $(WINDOW_VSS_TRIALS) --run-dir build/size_window_vss

size-window: $(VENV)/installed
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space sizes/vco_window.space.toml \
	  --sizes $(HAND_CM_SIZES) --run-dir build/size_window

# Nelder-Mead from the window study's best, written into a copy of the hand-moved sizes less their comments
size-window-refine: $(VENV)/installed
	sed '/^#/d' $(HAND_CM_SIZES) > sizes/vco_window_refined.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space sizes/vco_window.space.toml \
	  --sizes sizes/vco_window_refined.toml --run-dir build/size_window --refine --write

# a fourth attempt over the map, the tank and the pair alone, from the refined best
size-window-map: $(VENV)/installed
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space sizes/vco_window_map.space.toml \
	  --sizes sizes/vco_window_refined.toml --run-dir build/size_window_map

size-window-map-refine: $(VENV)/installed
	cp sizes/vco_window_refined.toml sizes/vco_window_map_refined.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space sizes/vco_window_map.space.toml \
	  --sizes sizes/vco_window_map_refined.toml --run-dir build/size_window_map --refine --write

# the fourth attempt on the band over corners: Nelder-Mead from the window attempts' best on the loop's map of
# M2's own gm, over the map, the tank and the pair
size-hardware: $(VENV)/installed
	cp sizes/vco_window_map_refined.toml sizes/vco_hardware.toml
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --space sizes/vco_hardware.space.toml \
	  --sizes sizes/vco_hardware.toml --run-dir build/size_hardware --refine --write

# the fault rf_cut against the pair: each corner's and map point's cut from the tool, then the window attempts'
# best with Rf at 0.98 of the least cut with the load on Y, on the 10 nm grid, through both stages at tt and
# ss_cold_bcs; hopline negative exits 3 when a cut of the gyrator alone is under the rppd's end resistance, which
# is a reading
WINDOW_SIZES = sizes/vco_window_map_refined.toml
rf-cut-runs: $(VENV)/installed
	@mkdir -p build/rf_cut
	$(PYTHON) -m hopline.cli negative --sizes $(WINDOW_SIZES) --workers $(WORKERS) --run-dir build/rf_cut/negative \
	  > build/rf_cut/negative.txt || test $$? -eq 3 || exit 1; cat build/rf_cut/negative.txt
	cut=$$(sed -n 's/^rf_cut_loaded_least_l_um = \([0-9.]*\) .*/\1/p' build/rf_cut/negative.txt); \
	test -n "$$cut" || exit 1; \
	length=$$($(PYTHON) -c "import math; print(f'{math.floor(98 * $$cut) / 100:.2f}')"); \
	echo "Rf length $$length um"; \
	$(PYTHON) -m hopline.cli size --show $(WINDOW_SIZES) --corners tt ss_cold_bcs --size gyrator.rf.l_um=$$length \
	  --workers $(WORKERS) --run-dir build/rf_cut/show > build/rf_cut/show.txt || exit 1; cat build/rf_cut/show.txt

SIZE_COMPARE_TRIALS = 80
size-compare: $(VENV)/installed
	$(PYTHON) -m hopline.cli size --workers $(WORKERS) --compare --trials $(SIZE_COMPARE_TRIALS) \
	  --run-dir build/size_compare

# the real map from the bias and the tuning amplifier against the sizing benches' ideal one, every corner;
# a corner off by more than the loop's grid exits 1, which is printed and not stopped on
# the block's map against the loop's, on the committed sizes and on the window attempts' best, the pin's design
WINDOW_SIZES = sizes/vco_window_map_refined.toml
vco-map: $(VENV)/installed
	-$(PYTHON) -m hopline.cli map --sizes $(SIZES) --workers $(WORKERS) --run-dir build/vco_map
	-$(PYTHON) -m hopline.cli map --sizes $(WINDOW_SIZES) --workers $(WORKERS) --run-dir build/vco_map_window

# the window attempts' best through both stages on the loop's map, and its block's tuning bench at every corner
WINDOW_CORNERS = tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs \
  sf_cold sf_hot fs_cold fs_hot
window-runs: $(VENV)/installed
	@mkdir -p build/window
	$(PYTHON) -m hopline.cli size --show $(WINDOW_SIZES) --workers $(WORKERS) --run-dir build/window/show \
	  > build/window/show.txt; cat build/window/show.txt
	for corner in $(WINDOW_CORNERS); do echo $$corner; done | xargs -P $(WORKERS) -I{} sh -c \
	  '$(PYTHON) -m hopline.cli bench tuning --sizes $(WINDOW_SIZES) --corner {} --run-dir build/window/bench \
	  > build/window/tuning_{}.txt'

# the common mode of sizes/vco.toml at every corner: the tied half circuit and the untied kick at three Vtune
# points, and the modes of the core at the block's own VCTRL of Vtune 0.6 V
CM_VTUNE = 0.1 0.6 1.1
CM_SIZES ?= sizes/vco.toml
cm-runs: $(VENV)/installed
	@mkdir -p build/cm
	for corner in $$($(PYTHON) -c "from hopline import corners; print(*corners.load()[1])"); do \
	  for vtune in $(CM_VTUNE); do echo $$corner $$vtune cmtied; echo $$corner $$vtune cmkick; done; \
	done | xargs -P $(WORKERS) -L 1 sh -c '$(PYTHON) -m hopline.cli bench $$2 --sizes $(CM_SIZES) --corner $$0 --param vtune=$$1 \
	  --run-dir build/cm/bench > build/cm/$$2_$$0_$$1.txt 2>&1; true'
	for corner in $$($(PYTHON) -c "from hopline import corners; print(*corners.load()[1])"); do \
	  vctrl=$$(sed -n 's/^vctrl_v = //p' build/cm/cmtied_$${corner}_0.6.txt); \
	  test -n "$$vctrl" || { echo "no VCTRL from the tied bench at $$corner"; exit 1; }; \
	  $(PYTHON) -m hopline.cli modes --sizes $(CM_SIZES) --corner $$corner --vctrl $$vctrl --vvar 0 --run-dir build/cm/modes \
	    > build/cm/modes_$$corner.txt || test $$? -eq 3 || exit 1; \
	done
	echo "t_decay_ns: corner, tied and untied at each Vtune of $(CM_VTUNE) V, the modes at 0.6 V" > build/cm/table.txt
	for corner in $$($(PYTHON) -c "from hopline import corners; print(*corners.load()[1])"); do \
	  printf '%-12s' $$corner; \
	  for vtune in $(CM_VTUNE); do \
	    for name in cmtied cmkick; do \
	      value=$$(sed -n 's/^t_decay_ns = //p' build/cm/$${name}_$${corner}_$$vtune.txt); printf ' %10s' $${value:-failed}; \
	    done; \
	  done; \
	  printf ' %10s\n' "$$(sed -n 's/^cm_decay_ns = //p' build/cm/modes_$$corner.txt)"; \
	done >> build/cm/table.txt
	cat build/cm/table.txt
	! awk 'NR > 1 {print $$2, $$4, $$6}' build/cm/table.txt | grep -q failed

# the hand-moved design and the same with the common mode's two levers moved, through the loop's two stages;
# the modes with the cross-coupled pair against the small kick and the tied common mode, at fixed bias
HAND_SIZES = sizes/vco_hand.toml
HAND_CM_SIZES = sizes/vco_hand_cm.toml
hand-runs: $(VENV)/installed
	@mkdir -p build/hand
	$(PYTHON) -m hopline.cli size --show $(HAND_SIZES) --workers $(WORKERS) --run-dir build/hand/show \
	  > build/hand/show.txt || exit 1; cat build/hand/show.txt
	$(PYTHON) -m hopline.cli size --show $(HAND_CM_SIZES) --workers $(WORKERS) --run-dir build/hand/show_cm \
	  > build/hand/show_cm.txt || exit 1; cat build/hand/show_cm.txt
	for vctrl in 0.35 0.6; do \
	  $(PYTHON) -m hopline.cli modes --sizes $(HAND_SIZES) --corner tt --vctrl $$vctrl --run-dir build/hand/modes \
	    > build/hand/modes_tt_$$vctrl.txt || test $$? -eq 3 || exit 1; \
	done
	$(PYTHON) -m hopline.cli core --fixed-bias --sizes $(HAND_SIZES) --bench core_dmkick_small --corner tt \
	  --vctrl 0.35 --vctrl 0.6 --workers $(WORKERS) --run-dir build/hand/core > build/hand/dmkick_small_tt.txt || exit 1
	$(PYTHON) -m hopline.cli core --fixed-bias --sizes $(HAND_SIZES) --bench core_dmkick --corner tt \
	  --vctrl 0.35 --vctrl 0.6 --workers $(WORKERS) --run-dir build/hand/core > build/hand/dmkick_tt.txt || exit 1
	for corner in tt tt_cold ff_cold; do \
	  $(PYTHON) -m hopline.cli modes --sizes $(HAND_SIZES) --corner $$corner --vctrl 0.6 --run-dir build/hand/modes \
	    > build/hand/modes_$${corner}_0.6.txt || test $$? -eq 3 || exit 1; \
	  $(PYTHON) -m hopline.cli core --fixed-bias --sizes $(HAND_SIZES) --bench core_cmtied --corner $$corner \
	    --vctrl 0.6 --run-dir build/hand/core > build/hand/cmtied_$$corner.txt || exit 1; \
	done
	grep -H -E '^(f_predicted_ghz|dm_growth_per_ns|cm_decay_ns) = ' build/hand/modes_*.txt
	cat build/hand/dmkick_small_tt.txt build/hand/dmkick_tt.txt build/hand/cmtied_*.txt
