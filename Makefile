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

# Operating point of the gyrator at tt and ss -40 C for docs/gyrator.md (ideal bias in the bench only).
OP_CORNERS = tt ss_cold
gyrator-op: netlists
	@for c in $(OP_CORNERS); do \
	  dir=build/op/$$c; mkdir -p $$dir; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$dir/; \
	  $(PYTHON) benches/gyrator_op_header.py $$c $(SIZES) build/cells/gyrator.spice $$dir/header.sp; \
	  echo "corner = $$c"; \
	  (cd $$dir && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/gyrator_op.sp > op.out 2>&1) || { cat $$dir/op.out; exit 1; }; \
	  grep -E '^[a-z0-9_.]+ = ' $$dir/op.out; \
	done
