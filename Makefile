# ----------------------------------------------------------------------
# Makefile  arcsize main job, tests and sign-off
# ----------------------------------------------------------------------

# one converter a run: make signoff DESIGN=stage_fast, or SPEC=specs/stage_fast.yaml
ifdef SPEC
DESIGN    ?= $(basename $(notdir $(SPEC)))
else
DESIGN    ?= stage1
SPEC      := specs/$(DESIGN).yaml
endif
SPECS     := $(wildcard specs/*.yaml)
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
ARCSIZE   := PYTHONPATH=src $(PYTHON) -m arcsize.cli
SIZES     := build/$(DESIGN)/design.json
DRAWN     := fc_ota cap_array
SIZING    := $(wildcard src/arcsize/spec.py src/arcsize/sizing/*.py src/arcsize/sizing/templates/*.j2)

# stage1 keeps the configuration that includes the locked limits
ifeq ($(DESIGN),stage1)
CONFIG    := signoff/residue_stage.toml
else
CONFIG    := signoff/$(DESIGN).toml
endif

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2

.PHONY: all install size tables netlist update-netlists layout config update-config views test \
        signoff signoff-full step \
        stage-extracted settle-mismatch clean

# ==== main job =========================================================

all: install size netlist layout signoff

install: $(VENV)/.installed

# the system's site packages carry the klayout module
$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	@touch $@

# ==== sizing ===========================================================

# device tables of the kit, cached under build/tables/ by kit key
tables: install
	PYTHONPATH=src $(PYTHON) -m arcsize.sizing.gmid build --jobs 2

size: $(SIZES)

# the design folder takes the name inside the file, which must match
$(SIZES): $(SPEC) $(SIZING) $(VENV)/.installed
	$(ARCSIZE) size $(SPEC)
	@test -f $@ || { echo "make: $(SPEC) names a design other than $(DESIGN); name the file after it" >&2; exit 1; }

# ==== views ============================================================

# fresh render; signoff's [[rebuilt]] holds netlists/NAME/ equal to it
netlist: size
	$(ARCSIZE) netlist --sizes $(SIZES) --outdir build/netlists/$(DESIGN)

update-netlists: size
	$(ARCSIZE) netlist --sizes $(SIZES) --outdir netlists/$(DESIGN)

layout: size
	$(ARCSIZE) layout --sizes $(SIZES) --outdir build/gds/$(DESIGN) $(DRAWN)

# every converter but stage1, whose limits are locked
config: size
	$(ARCSIZE) config --sizes $(SIZES) --outdir build/config/$(DESIGN)

update-config: size
	$(ARCSIZE) config --sizes $(SIZES) --outdir signoff

# sized and rendered views of every specification, for [[rebuilt]]
views:
	@for spec in $(SPECS); do \
	    name=$$(basename $$spec .yaml); \
	    $(MAKE) --no-print-directory netlist DESIGN=$$name SPEC=$$spec || exit 1; \
	    [ $$name = stage1 ] || $(MAKE) --no-print-directory config DESIGN=$$name SPEC=$$spec || exit 1; \
	done

# ==== checks ===========================================================

test: size
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

signoff: views layout
	signoff run $(CONFIG)

signoff-full: views layout
	signoff run $(CONFIG) -D corners=full

# closed-loop step on the extracted cells, every corner of the full set
step: netlist layout
	signoff sim $(CONFIG) step -D corners=full

# ==== studies outside CI ===============================================

STUDY     := build/stage_extracted
STUDY_RUN := build/signoff/stage-extracted
MISMATCH  := build/signoff/settle-mismatch
SAMPLES   ?= 40
STUDY_SIM := signoff sim $(CONFIG) --schematic -D corners=full -D schematics=$(STUDY) -j 2

# stage netlist with extracted fc_ota and cap_array, never signed off
define compose-stage
signoff run $(CONFIG) --only pex --out $(STUDY_RUN)-pex
PYTHONPATH=src $(PYTHON) -m arcsize.netlist.extracted --schematics build/netlists/$(DESIGN) \
    --extracted $(STUDY_RUN)-pex/netlists --outdir $(STUDY)
endef

# table printed even when a run fails; the target then fails
stage-extracted: netlist layout
	$(compose-stage)
	status=0; $(STUDY_SIM) settle loop supply --out $(STUDY_RUN) || status=$$?; \
	PYTHONPATH=src $(PYTHON) -m arcsize.bench.runs $(STUDY_RUN)/spec settle loop supply \
	    && exit $$status

# fixed seeds 1 to SAMPLES, plus the nominal run that the settling row asks for
settle-mismatch: netlist layout
	$(compose-stage)
	status=0; $(STUDY_SIM) settle --corner ss_hot_low --samples $(SAMPLES) --out $(MISMATCH) \
	    || status=$$?; \
	PYTHONPATH=src $(PYTHON) -m arcsize.bench.mismatch $(MISMATCH)/spec/settle \
	    --samples $(SAMPLES) && exit $$status

clean:
	rm -rf build spec
