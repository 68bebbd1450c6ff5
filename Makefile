# ----------------------------------------------------------------------
# Makefile  arcsize main job, tests and sign-off
# ----------------------------------------------------------------------

SPEC      ?= specs/stage1.yaml
PYTHON    ?= python3
ARCSIZE   := PYTHONPATH=src $(PYTHON) -m arcsize.cli
CONFIG    := signoff/residue_stage.toml
CELLS     := fc_ota cap_array
SOURCES   := $(wildcard src/arcsize/*.py src/arcsize/*/*.py src/arcsize/data/*.yaml src/arcsize/netlist/templates/*.j2)
GDS       := $(CELLS:%=build/gds/%.gds)
NETLISTS  := $(CELLS:%=netlists/%.spice)

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

.PHONY: all install netlist update-netlists layout test signoff signoff-full step clean

# ==== main job =========================================================

all: install netlist layout signoff

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e .
	@mkdir -p build && touch $@

# ==== views ============================================================

# fresh render; signoff's [[rebuilt]] holds netlists/ equal to it
netlist: install
	$(ARCSIZE) netlist --outdir build/netlists

update-netlists: install
	$(ARCSIZE) netlist --outdir netlists

layout: install
	$(ARCSIZE) layout --outdir build/gds $(CELLS)

# ==== checks ===========================================================

test: install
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
