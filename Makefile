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

.PHONY: all netlists cells gds signoff test check run clean gyrator-op compare compare-parasitics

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
	$(PYTHON) -m hopline.cli model --corner tt
	$(PYTHON) -m hopline.cli model --corner ss_cold
	$(PYTHON) -m hopline.cli model --corner ss_cold_bcs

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
