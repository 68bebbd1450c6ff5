# arcsize

arcsize sizes low-noise switched-capacitor stages on the IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos and cap_cmim). From a YAML stage specification it writes sized
netlists, ngspice benches, klayout.db layouts built by make, and the measured figures that
sign-off judges. The first design is the residue stage of a 1-bit-per-stage pipelined ADC at
5 MS/s, given in specs/stage1.yaml. specs/ holds two more converters, stage_fast at 10 MS/s
and stage_slow at 2 MS/s, sized and rendered by the same flow.

## 1 Set-up

On a fresh machine two commands do all the set-up. Each installs the Python packages it needs
into a virtual environment of the checkout, build/venv, which sees the system's site packages
for the klayout module. Nothing is installed machine-wide, so two checkouts never share one
editable install.

    make          # main job: sizing, netlists, layouts, sign-off
    make test     # unit and bench tests, after sizing

The main job sizes the stage from specs/stage1.yaml into build/stage1/design.json, renders
and draws the cells from it and runs sign-off. Every target takes DESIGN=NAME for the
converter of specs/NAME.yaml, and `make signoff DESIGN=NAME` signs it off with its own
configuration. The first run builds the kit's device tables under build/tables/, about two
minutes on two cores. PDK_ROOT must name the folder that holds ihp-sg13g2.

The tools below must be on the machine. A missing one stops the run with its name.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification's rows |
| ngspice 45 | every bench, with the kit's compiled PSP models |
| KLayout (klayout.db in Python) | layout generators and the kit's DRC deck |
| Magic and Netgen | extraction and LVS inside signoff |
| IHP SG13G2 kit under $PDK_ROOT | devices, PCells, models and rules |

The project needs `signoff`, the machine's sign-off command. Only a last line of SIGNOFF PASS
from `signoff run signoff/residue_stage.toml` is signed off. SIGNOFF OPEN means every failure
is listed in signoff/pending, which CI prints, and no release is cut while that list holds a
row.

## 2 Make targets

The flow runs one way, from the sizes to sign-off. Each target can run alone.

| target | result |
|---|---|
| tables | device tables of the kit under build/tables/, one ngspice run a corner |
| size | build/NAME/design.json from specs/NAME.yaml, `arcsize size specs/NAME.yaml` |
| netlist | fresh schematics in build/netlists/NAME/ |
| update-netlists | the committed schematics in netlists/NAME/ |
| layout | build/gds/NAME/CELL.gds for every cell drawn so far (fc_ota and cap_array) |
| config | fresh signoff/NAME.toml and NAME.limits.toml in build/config/NAME/, for every converter but stage1 |
| update-config | the committed signoff/NAME.toml and NAME.limits.toml |
| views | size, netlist and config of every converter in specs/ |
| signoff | `signoff run` on the CI corners (tt, ss_wcs, ff_bcs), with the configuration of DESIGN |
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
build/NAME/design.json, which the Jinja2 templates, the layout generators and the benches
read. The committed schematics in netlists/NAME/ are generated from it and are the
schematics that LVS holds the layouts to.

doc/sizing.rst gives the sizing method and its predictions, doc/cells.rst fc_ota and
cap_array, doc/comparator.rst latch_comparator, and doc/stage.rst the stage, its benches
and their figures. The stage benches run every analysis of a corner in one ngspice process;
src/arcsize/sim/batch.py runs jobs of that kind on a pool of workers.

## 4 Repository

The sign-off configuration of stage1 is signoff/residue_stage.toml. The locked specification
is copied from the project's lock as signoff/residue_stage.limits.toml and the two corner
files, and signoff/pending lists what is not met yet. The locked limits can only be
tightened, so every other converter has signoff/NAME.toml and NAME.limits.toml, rendered from
its YAML and design.json by `make update-config DESIGN=NAME`, and its open items in
signoff/NAME.pending. signoff reads only signoff/pending, whose rows the lock holds to
stage1's, so a sign-off of another converter ends in SIGNOFF FAIL until it is met whole. CI
sizes and renders every file in specs/. The [[rebuilt]] entries of signoff/residue_stage.toml
hold every netlists/NAME/ by one pattern and each converter's two sign-off files by an entry
of their own, which a new converter adds. doc/ holds the design notes, the review table and
the CI budget.
