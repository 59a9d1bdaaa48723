ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder of the process kits, with ihp-sg13g2 in it)
endif

VENV = .venv
PYTHON = $(VENV)/bin/python
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES = sizes/vco.toml
LAYOUT_CELLS = gyrator
WORKERS ?= 8
# the gyrator's first sizes, behind its first studies
FIRST_SIZES = sizes/gyrator_first.toml

.PHONY: all netlists cells gds signoff test check run clean gyrator-op compare compare-parasitics core-runs

all: netlists gds

# venv with the package
# The stamp follows the sources, so that the installed `hopline` command never runs stale code.
$(VENV)/installed: pyproject.toml $(wildcard hopline/*.py)
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet ".[test]"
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

check: test netlists gds
	signoff run signoff/vco.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

run: netlists gds
	signoff run signoff/vco.toml

clean:
	rm -rf build

# operating point and model behind doc/gyrator.md and doc/model.md
gyrator-op: $(VENV)/installed
	$(PYTHON) -m hopline.cli model --corner tt --sizes $(FIRST_SIZES)
	$(PYTHON) -m hopline.cli model --corner ss_cold --sizes $(FIRST_SIZES)
	$(PYTHON) -m hopline.cli model --corner ss_cold_bcs --sizes $(FIRST_SIZES)

# model against ngspice AC, on the schematic and the extracted gyrator
compare: $(VENV)/installed netlists gds
	signoff extract signoff/vco.toml gyrator
	$(PYTHON) -m hopline.cli compare --workers $(WORKERS) --plots doc/model_vs_ac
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
	  $(PYTHON) -m hopline.cli core --corner $$corner $(VCTRL_STEPS) --workers $(WORKERS) > build/core/$$corner.txt || exit 1; \
	  cat build/core/$$corner.txt; \
	done
	$(PYTHON) -m hopline.cli core --corner tt --vctrl 0.55 --vctrl 0.6 --vctrl 0.65 $(FLOATING_MIDPOINT) \
	  --workers $(WORKERS) > build/core/floating_midpoint.txt && cat build/core/floating_midpoint.txt
	for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) -m hopline.cli core --corner $$corner --vctrl 0.6 --vctrl 0.65 $(NMOS_FOLLOWERS) \
	    --workers $(WORKERS) > build/core/nmos_followers_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --bench buffer_ac --corner $$corner --vctrl 0.6 \
	    >> build/core/nmos_followers_$$corner.txt || exit 1; \
	  $(PYTHON) -m hopline.cli core --bench buffer_ac --corner $$corner --vctrl 0.6 $(NMOS_FOLLOWERS) \
	    >> build/core/nmos_followers_$$corner.txt || exit 1; \
	  cat build/core/nmos_followers_$$corner.txt; \
	done
