# ----------------------------------------------------------------------
# Makefile  arcsize main job, tests and sign-off
# ----------------------------------------------------------------------

SPEC      ?= specs/stage1.yaml
PYTHON    ?= python3
ARCSIZE   := PYTHONPATH=src $(PYTHON) -m arcsize.cli
CONFIG    := signoff/residue_stage.toml
CELLS     := fc_ota cap_array
DESIGN    := build/$(basename $(notdir $(SPEC)))/design.json
SIZING    := $(wildcard src/arcsize/spec.py src/arcsize/sizing/*.py src/arcsize/sizing/templates/*.j2)
GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=netlists/%.spice)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

.PHONY: all install size tables netlist update-netlists layout test signoff signoff-full step clean

# ==== main job =========================================================

all: install size netlist layout signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e .
	@mkdir -p build && touch $@

# ==== sizing ===========================================================

# device tables of the kit, cached under build/tables/ by kit key
tables: install
	PYTHONPATH=src $(PYTHON) -m arcsize.sizing.gmid build --jobs 2

size: $(DESIGN)

$(DESIGN): $(SPEC) $(SIZING) build/.installed
	$(ARCSIZE) size $(SPEC)

# ==== views ============================================================

# fresh render; signoff's [[rebuilt]] holds netlists/ equal to it
netlist: size
	$(ARCSIZE) netlist --sizes $(DESIGN) --outdir build/netlists
	PYTHONPATH=src $(PYTHON) -m arcsize.sizing.comparator --spec $(SPEC) --outdir build/comparator

update-netlists: size
	$(ARCSIZE) netlist --sizes $(DESIGN) --outdir netlists

layout: size
	$(ARCSIZE) layout --sizes $(DESIGN) --outdir build/gds $(CELLS)

# ==== checks ===========================================================

test: size
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

signoff: netlist layout
	signoff run $(CONFIG)

signoff-full: netlist layout
	signoff run $(CONFIG) -D corners=full

# closed-loop step on the extracted cells, every corner of the full set
step: netlist layout
	signoff sim $(CONFIG) step -D corners=full

clean:
	rm -rf build spec
