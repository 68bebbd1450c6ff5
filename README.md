# arcsize

arcsize sizes low-noise switched-capacitor stages on the IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos and cap_cmim). From a YAML stage specification it writes sized
netlists, ngspice benches, klayout.db layouts built by make, and the measured figures that
sign-off judges. The first design is the residue stage of a 1-bit-per-stage pipelined ADC at
5 MS/s, given in specs/stage1.yaml.

## 1 Set-up

On a fresh machine two commands do all the set-up. Each installs the Python package it needs
(`pip install -e .`).

    make          # main job: sizing, netlists, layouts, sign-off
    make test     # unit and bench tests, after sizing

The main job sizes the stage from specs/stage1.yaml into build/stage1/design.json, renders
and draws the cells from it and runs sign-off. `arcsize size specs/NAME.yaml` sizes another
stage into build/NAME/design.json, while the benches and the sign-off configuration serve
stage1. The first run builds the kit's device tables under build/tables/, about two
minutes on two cores. PDK_ROOT must name the folder that holds ihp-sg13g2.

The tools below must be on the machine. A missing one stops the run with its name.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| ngspice 45 | every bench, with the kit's compiled PSP models |
| KLayout (klayout.db in Python) | layout generators and the kit's DRC deck |
| Magic and Netgen | extraction and LVS inside signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices, PCells, models and rules |

Only a last line of SIGNOFF PASS from `signoff run signoff/residue_stage.toml` is signed off.
SIGNOFF OPEN means every failure is listed in signoff/pending, which CI prints, and no
release is cut while that list holds a row.

## 2 Make targets

The flow runs one way, from the sizes to sign-off. Each target can run alone.

| target | result |
|---|---|
| tables | device tables of the kit under build/tables/, one ngspice run a corner |
| size | build/NAME/design.json from the specification, `arcsize size specs/NAME.yaml` |
| netlist | fresh schematics in build/netlists/ |
| update-netlists | the committed schematics in netlists/ |
| layout | build/gds/CELL.gds for every cell drawn so far (fc_ota and cap_array) |
| signoff | `signoff run` on the CI corners (tt, ss_wcs, ff_bcs) |
| signoff-full | the same on the full corner set of residue_stage.corners-full.toml |
| step | the closed-loop step of fc_ota and cap_array at every corner of the full set |
| stage-extracted | stage benches at every corner of the full set on the stage with extracted fc_ota and cap_array and the wiring allowance, a table of figures a corner |
| settle-mismatch | settle bench at ss_hot_low over SAMPLES mismatch samples (40 unless given) on that netlist, its worst sample with the seed and every failed sample |
| test | the tests under tests/ |

## 3 Cells

residue_stage is the whole flip-around stage, drawn from six cells. fc_ota is the fully
differential folded-cascode OTA with its bias and cap_array the C1 and C2 unit array of both
half-circuits, both laid out and signed off on their extracted netlists. tg_switch (the unit
transmission gate), sc_cmfb (the switched-capacitor CMFB with the follower that copies its
control node), bias (the follower's VBP from IBIAS), latch_comparator (the dynamic latch with the forced-digit mux) and
residue_stage itself are schematics so far, which signoff measures for the stage's loop
gain, settling and supply rows. The sizing core writes every size to
build/stage1/design.json, which the Jinja2 templates and the layout generators read. The
committed schematics in netlists/ are generated from it and are the schematics that LVS
holds the layouts to.

doc/sizing.rst gives the sizing method and its predictions, doc/cells.rst fc_ota and
cap_array, doc/comparator.rst latch_comparator, and doc/stage.rst the stage, its benches
and their figures. The stage benches run every analysis of a corner in one ngspice process;
src/arcsize/sim/batch.py runs jobs of that kind on a pool of workers.

## 4 Repository

The sign-off configuration is signoff/residue_stage.toml. The locked specification is copied
from the project's lock as signoff/residue_stage.limits.toml and the two corner files, and
signoff/pending lists what is not met yet. doc/ holds the design notes, the review table and
the CI budget.
