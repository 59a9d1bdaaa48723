# Flow of the hopline project: netlists, layouts, sign-off, tests.
PYTHON ?= python3
KLAYOUT ?= klayout
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder of the process kits, with ihp-sg13g2 in it)
endif
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES = sizes/vco.toml
LAYOUT_CELLS = gyrator
NETLIST_CELLS = gyrator

.PHONY: all netlists cells gds signoff test check run clean gyrator-op

all: netlists gds

# Netlists that sign-off reads, built from the sizes file.
netlists:
	$(PYTHON) -m hopline.netlist --sizes $(SIZES) --out build/cells

# The committed netlists in cells/, after a resize.
cells:
	$(PYTHON) -m hopline.netlist --sizes $(SIZES) --out cells --out build/cells

gds: $(foreach c,$(LAYOUT_CELLS),build/gds/$(c).gds)

build/gds/%.gds: layout/%.py $(SIZES) FORCE
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$*.py -rd sizes=$(SIZES) -rd out=$@

FORCE:

signoff: netlists gds
	signoff run signoff/vco.toml

test:
	$(PYTHON) -m pytest -q

# What CI runs: the tests, every netlist and layout from source, then the whole sign-off.
check: test netlists gds
	signoff run signoff/vco.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

# The main job: build everything from the committed sizes and sign off.
run: cells gds
	signoff run signoff/vco.toml

clean:
	rm -rf build

# Operating point and small-signal model of the gyrator at tt and ss -40 C (docs/gyrator.md, docs/model.md).
gyrator-op:
	$(PYTHON) -m hopline.cli model --corner tt
	$(PYTHON) -m hopline.cli model --corner ss_cold
