.. ----------------------------------------------------------------------
.. stage.rst  residue stage schematic, its benches and figures
.. ----------------------------------------------------------------------

=============
Residue stage
=============

1 Design
========

residue_stage is the fully differential flip-around 1-bit MDAC of the architecture, drawn as
a schematic of six cells and its own switches. Every cell is rendered from
build/stage1/design.json by its Jinja2 template, and netlists/ holds the committed render.
No cell holds an ideal element. fc_ota and cap_array are laid out and signed off on their
extracted netlists. The other cells and the stage have no layout yet, so signoff measures
the stage rows on the schematic.

The cells are listed below with what each contributes.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - fc_ota
     - folded-cascode OTA, its bias and the CMFB input (the cells datasheet)
   * - cap_array
     - C1 = 16 and C2 = 15 units of 5.8 um a side, 1.593 pF (the cells datasheet)
   * - tg_switch
     - unit transmission gate, sg13_hv_nmos 2.0/0.45 um beside sg13_hv_pmos 5.0/0.40 um
   * - sc_cmfb
     - two sense capacitors of 80.0 fF and two refresh capacitors of 302.6 fF, nine gates, and
       a PMOS follower that copies the control node into VCMFB
   * - bias
     - VBP for the follower's tail, a copy of the fc_ota mirror on the IBIAS gate
   * - latch_comparator
     - StrongARM latch on PHI1B, SR latch, forced-digit mux and the drive of the reference
       switches
   * - residue_stage
     - the above with twelve switches of tg_switch units

The switches are whole numbers of the unit. Each role and its count is given below, with the
sizing core's limit on its resistance from the Sizing core datasheet, section 5.2.

.. list-table::
   :header-rows: 1

   * - switch
     - phase
     - connects
     - units
   * - SIC1P, SIC2P, SIC1N, SIC2N
     - phi1
     - VINP to C1P and C2P, VINN to C1N and C2N
     - 1
   * - SSUMP, SSUMN
     - phi1e
     - SUMP and SUMN to VCM
     - 1
   * - SFBP, SFBN
     - phi2
     - C1P to VOUTP, C1N to VOUTN
     - 10
   * - SR1P, SR1N
     - phi2 and digit 1
     - C2P to VREFP, C2N to VREFN
     - 10
   * - SR0P, SR0N
     - phi2 and digit 0
     - C2P to VREFN, C2N to VREFP
     - 10

SUMP drives the OTA's inverting input, so C1P closes the loop on VOUTP. Digit 1 puts +Vref
across C2 and the residue drops by (C2/C1) Vref, as the architecture's digit-1 sign needs.

2 Operation
===========

The clock of the Sizing core datasheet, section 5.1, drives the stage. During phi1 the
bottom plates track the input and the summing nodes sit at VCM. phi1e opens 2 ns before phi1,
which freezes the sampled charge. The comparator evaluates from the fall of phi1, and its
digit reaches the reference switches through the SELECT lines when phi2 rises at 109.5 ns,
after the comparator's share of 4.5 ns and a 5 ns gap. phi2 lasts 85.5 ns. Until the share
followed the comparator's predicted decision time (the repair for every converter) it was a
fixed 10 ns, phi2 rose at 115 ns and lasted 80 ns. The figures below that name a commit
before 3f4fa16 were taken with that clock.

No switch resets the outputs. From the end of phi2 to the next phi2 the OTA runs open loop
and follows the kicks of its summing nodes. How far the output moves depends on the held
residue and on the next input. The extracted fc_ota couples each output onto the opposite
input, so a share of that output stays in the sampled charge and each residue depends on the
previous conversion. The stage as built misses design_sampling_memory, and with the levels in
a random order it misses the nonlinearity limit of the specification.

The table gives the differential output at the end of phi1 and at the middle of the phi2 edge
after a residue of -1.0 V, from the settle bench on the schematic (`signoff sim
signoff/residue_stage.toml settle --schematic -D corners=full` at commit fe6621f, the run of
section 5.1).

.. list-table::
   :header-rows: 1

   * - corner
     - next input
     - end of phi1 (V)
     - phi2 edge (V)
   * - tt
     - -1.0 V again
     - -0.483
     - -0.095
   * - tt
     - +1.0 V, the rising step
     - -1.577
     - -1.922
   * - ss_hot_low
     - -1.0 V again
     - -0.526
     - -0.191
   * - ss_hot_low
     - +1.0 V, the rising step
     - -2.059
     - -2.238

Before a full-scale step the output runs out to -1.92 V at tt and -2.24 V at ss_hot_low, and
the step to +1.0 V swings 2.92 V and 3.24 V. The falling step mirrors it within 3 mV. The
settling bench counts the step from the previous residue and times it from the phi2 edge,
and the sizing core sizes the current for the step from the edge it predicts (the Sizing
core datasheet). Every stage bench prints swing_v, its largest change from the phi2 edge to
the residue, and test_settle_steps_hold_the_largest_swing holds the settle bench's to be the
largest at tt.

The CMFB holds the output common mode by loop gain, not by a reference. The sense capacitors
couple the outputs to the control node, the gates of the CMFB sinks, and the OTA keeps that
node at whatever voltage balances its sinks. The follower's input HOLD tracks the control
node in phi2 and holds it in phi1, and the follower copies it into VCMFB. Each refresh
capacitor is charged to VCMFB - VCM in phi1 and joins the sense capacitor between the
control node and its output in phi2. Charge stops moving between the two only when the
output common mode stands at VCM. What remains is the follower's offset, the mismatch of the
two refresh capacitors times half the differential output, and the gates' channel charge. A
reference built from a replica of one half of fc_ota took the place of the follower before.
Its error passed to the output one to one, 2.3 to 3.9 mV with the extracted fc_ota and 33 mV
in one mismatch sample.

The follower is a PMOS pair of 240/10 um on a 32 uA tail with an NMOS mirror 20 um long,
drawn large for offset. Its load runs at the sinks' current density, so its output balances
near the control voltage. The refresh capacitors are drawn at 14.15 um for matching, which
holds their part of the common-mode error to 0.25 mV, one sigma, at a full-scale residue
(the Sizing core datasheet, section 5.3). Their gates are widened until each capacitor's
R C is a fifth of the closed-loop time constant, because that R C is a doublet in the load
that the 0.05 % settling sees. The refresh capacitors' control-side gates open first at both
ends, on phi1e and on phi2. Their output-side gates therefore stay on the outputs until phi1
starts. With them on phi2, the channel charge of the output-side gates followed the residue,
and the common mode at a zero residue settled 2.8 mV above VCM at tt.

3 Settled start
===============

The summing nodes and the CMFB node touch only capacitors and gates. Every stage bench
therefore starts its transient from `.ic` without `uic`. The summing nodes and the outputs
start at VCM and the CMFB node and HOLD at the design's VBN, since HOLD floats until the first
phi2. The bench then converts its first level
for as many cycles as sc_cmfb.warmup_cycles gives, 14 for stage1, and fails unless the output
common mode at the end of the last warm-up phi2 lies within 1 mV of VCM and the last two
warm-up residues agree within a fifth of the settling band, 0.01 % FS for stage1. The count takes a 0.5 V start error to 0.1 mV at a
root of 0.5 a cycle, the slower of the charge sharing and the follower's ringing, in 13
cycles, and adds one cycle before the follower holds the control node (the Sizing core
datasheet, section 5.3).

The common mode the stage settles to barely depends on the residue. The table gives the
common mode at the end of the last warm-up conversion of one level at tt, with the digit
forced to 0 (stage transients of the bench code on the committed schematics of commit
fe6621f).

.. list-table::
   :header-rows: 1

   * - residue (V)
     - output common mode against VCM (mV)
   * - -1.0
     - +0.19
   * - -0.5
     - +0.17
   * - 0.0
     - +0.08
   * - +0.5
     - +0.03
   * - +0.9
     - +0.12

With the replica reference of commit 9df4f68 the same runs gave +0.05 mV at -1.0 V and
+2.53 mV at a zero residue, so a bench that warmed up at mid-scale failed the rule.
test_warmup_at_mid_scale_meets_the_common_mode_rule in tests/test_stage_schematic.py now
passes. test_stage_started_at_the_start_bound_settles starts the outputs 0.5 V above VCM and
passes the rule within the count, and test_stage_started_from_a_wrong_common_mode_fails
starts them at the rail, the control node and HOLD at ground, with six warm-up cycles and
sees the check fail.

4 Benches
=========

Each bench is a signoff `command` bench on residue_stage. It renders one deck a corner from
src/arcsize/bench/templates/stage_tran.sp.j2, runs every analysis of the corner in one ngspice
process and reads a waveform of the outputs, the supply current, the summing nodes, the digit,
the CMFB node and VCMFB. Every transient has a largest step of 0.5 ns, and the phases come from
design.json. Each bench fails on its settled-start check as well as on its own.

**settle** warms up at an input of -1.0 V with digit 0, a residue of -1.0 V. It then converts
+1.0 V with digit 1 and -1.0 V with digit 0, each with phi2 held for 1 us. The final value is
the mean of the last 10 ns of the hold. The settling time runs from the middle of the phi2
edge to the last exit from 1 mV (0.05 % of the 2.0 V full scale) about it. The bench fails
unless each residue changes by 2.0 V within 1 % and stays in the band for the last 200 ns.
settle_ns is the slower of the two steps. Each output is loaded by a plain capacitor of the
next stage's Cs (residue_stage.next_load_ff). A real next stage, whose sampling switches
connect plates that still hold its previous charge, slows the step, and is not in these
figures.

**supply** warms up at -1.0 V with the comparator deciding, then converts eight levels
(-0.9, 0.7, -0.3, 0.1, 0.5, -0.7, 0.3 and -0.1 V) with FORCE low. idd_ma is the mean current
from VDD over those eight whole periods, the 10 uA of IBIAS included. The bench fails unless
each digit is the sign of its level.

**loop** warms up at the input whose ideal digit-0 residue is -0.9 V, then converts the
inputs for -0.9 V and +0.9 V, each with phi2 held for 1 us. A0 is -dVout/dVx over the two
held points, with Vx the differential summing-node voltage. The same process then holds the
clocks in phi2 and each summing node and the CMFB node at its settled value through a
1e12 H choke, with gmin at 1e-15 S. Two AC analyses at 100 Hz follow. With AC on
the references, -vout/vx gives A0 in AC. With an AC current into the outputs, vx/vout gives
the feedback factor of the stage as drawn, Cin at that point included. loop_gain_db is the
transient A0 times that factor. The bench fails unless the AC figure agrees within 3 dB, the
held point's output, output common mode and summing-node common mode each lie within 5 mV
of the transient's, and the input pair, both cascodes and both sink halves have Vds at least
50 mV above Vdsat.

The holds are taken relative to the outputs. The summing nodes keep their settled common
mode, and their difference follows the output less the settled difference. The CMFB node
follows the output common mode less its settled distance from it. A hold to a fixed value
leaves both loops open at DC. In the first run such holds left the held outputs at 0 V with
the NMOS cascodes at 27 mV, because pA of leakage outweighs the 50 uV that set the output.
The relative holds close both loops at DC. Each net also starts the operating point from
its transient value, which latch_comparator's regenerating nodes need at ff_bcs.

**comparator** is the comparator bench on latch_comparator, described in section 6.

5 Measured figures
==================

5.1 Schematic at the CI corners
-------------------------------

The stage rows are met on the schematic at the three CI corners and at ss_hot_low. The table
gives the figures of `signoff sim signoff/residue_stage.toml loop settle supply --schematic
-D corners=full --corner tt,ss_wcs,ff_bcs,ss_hot_low` at commit fe6621f. signoff run measures
the same benches at the CI corners, and each stage row fails there on its layout item alone,
since residue_stage has no layout to extract.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_wcs
     - ff_bcs
     - ss_hot_low
   * - loop.loop_gain_db, dB
     - 66 min
     - 77.67
     - 77.75
     - 77.56
     - 76.72
   * - loop.loop_gain_ac_db, dB
     - within 3 dB
     - 77.08
     - 77.13
     - 77.00
     - 75.39
   * - loop.a0_db, dB
     -
     - 84.39
     - 84.37
     - 84.41
     - 83.33
   * - loop.beta
     -
     - 0.4611
     - 0.4667
     - 0.4544
     - 0.4672
   * - loop.saturation_margin_v, V
     - 0.05 min
     - 0.187
     - 0.192
     - 0.182
     - 0.226
   * - settle.settle_ns, ns
     - 80 max
     - 45.84
     - 49.63
     - 42.74
     - 54.27
   * - supply.idd_ma, mA
     - 2.5 max
     - 0.532
     - 0.530
     - 0.535
     - 0.526
   * - settle.swing_v, V
     -
     - 2.923
     - 3.162
     - 2.726
     - 3.235

The settle bench's swing is the largest of the three benches' at each of these corners. The
supply and loop benches swing 1.98 V and 2.05 V at tt, 2.23 V and 2.29 V at ss_wcs, 1.88 V
and 1.87 V at ff_bcs, and 2.52 V and 2.67 V at ss_hot_low.

The rising and the falling step settle within 0.10 ns of each other at every corner. The
settled start held the output common mode between -0.21 mV and +0.20 mV of VCM in every
bench, and the last two warm-up residues within 0.0005 % FS. The comparator's figures are
in the latch_comparator datasheet.

5.2 Extracted fc_ota and cap_array
----------------------------------

`make stage-extracted` builds the stage netlist with the extracted fc_ota (rc) and cap_array
(c) in place of their schematics, and 20 fF from each summing node and 30 fF from each output
and bottom-plate net to VSS as the wiring of the stage layout that is not drawn yet. The table
gives the settle and supply benches on it at every corner of the full set (`signoff sim
signoff/residue_stage.toml settle supply --schematic -D corners=full -D
schematics=build/stage_extracted` at commit fe6621f).

.. list-table::
   :header-rows: 1

   * - corner
     - settle_ns (ns)
     - swing_v (V)
     - settled start (mV)
     - idd_ma (mA)
   * - tt
     - 48.25
     - 2.902
     - +0.17
     - 0.531
   * - ss_wcs
     - 52.29
     - 3.155
     - +0.14
     - 0.528
   * - ff_bcs
     - 44.85
     - 2.673
     - +0.02
     - 0.533
   * - ss_bcs
     - 48.91
     - 2.970
     - +0.11
     - 0.528
   * - ff_wcs
     - 47.71
     - 2.844
     - +0.07
     - 0.533
   * - sf
     - 48.69
     - 2.908
     - +0.12
     - 0.530
   * - fs
     - 47.78
     - 2.875
     - -0.02
     - 0.531
   * - ss_hot_low
     - 56.25
     - 3.158
     - -0.22
     - 0.524
   * - ss_cold
     - 47.32
     - 2.942
     - +0.44
     - 0.527
   * - ff_hot_low
     - 50.48
     - 2.922
     - -0.33
     - 0.529

The settled start holds at all ten corners, between -0.33 mV (ff_hot_low) and +0.44 mV
(ss_cold), where the replica reference of commit 12d031e left -1.8 mV to -3.2 mV. The settling
time at ss_hot_low, 56.25 ns, meets the sizing core's aim of 64 ns with 23.75 ns of the
80 ns to spare on the plain load of section 4. The settled start column is the settle
bench's, and the supply bench's lies within 0.20 mV of it. The loop bench does not run on
this netlist (section 8).

The settle bench warms up at a residue of -1.0 V, one end of the range. The same netlist was
also warmed up for 14 cycles at a zero residue and at +0.9 V at all ten corners, with the
bench code's settled-start check (stage transients of the bench code at commit fe6621f, one
run a corner and level, on the composed netlist and headers of the run above). At a zero
residue the common mode ended between -0.49 mV (ff_hot_low) and +0.37 mV (ss_cold), and at
+0.9 V between -0.33 mV (ff_hot_low) and +0.41 mV (ss_cold), so the rule holds at both
levels at every corner.

5.3 Mismatch at ss_hot_low
--------------------------

`make settle-mismatch` runs the settle bench on the same netlist at ss_hot_low over 40
mismatch samples with the fixed seeds 1 to 40 (`signoff sim ... settle --corner ss_hot_low
--samples 40` at commit fe6621f). The table gives what the samples gave.

.. list-table::
   :header-rows: 1

   * - figure
     - samples
     - least
     - mean
     - greatest
   * - settle_ns (ns)
     - 40
     - 55.49
     - 56.65
     - 58.55, sample 36 (seed 36)
   * - settled-start common mode (mV)
     - 40
     - -0.82, sample 36 (seed 36)
     - -0.31
     - +0.42

Every sample holds the 1 mV settled-start rule, and none exceeds 80 ns or the sizing core's
aim of 64 ns. The common mode has a sigma of 0.34 mV about a mean of -0.31 mV. The nominal
run gives -0.22 mV. The sigma is that of the two terms the design sizes, 0.25 mV from the
refresh capacitors' mismatch at a full-scale residue and about 0.26 mV from the follower's
offset (the Sizing core datasheet, sections 5.3 and 5.4).

At commit 6cf26af the same run failed two samples, 9 and 29, at -1.39 mV and -1.15 mV. The
cause was the refresh capacitors of 83 fF. The charge each phi2 moves is zero when the
refresh-weighted mean of the outputs is at VCM, so their mismatch e left e Vd / 2 in the
common mode at the warm-up's residue of -1.0 V, 0.48 mV one sigma. Seed 29 with that one
mismatch term removed (mm_ok = 0 on the two refresh capacitors, other draws unchanged) moved
from -1.11 mV to -0.43 mV, after 34 and 24 warm-up cycles. A warm-up of 34 cycles left
sample 9 at -1.29 mV, so the samples had settled. The control node's drift late in phi2,
named as the likely cause at commit 9220273, is not it.

The changes tried on the study netlist of commit 9220273, edited by hand, are given below,
each with the settle bench at ss_hot_low on samples 9 and 29 and the nominal devices.

.. list-table::
   :header-rows: 1

   * - change
     - sample 9 (mV)
     - sample 29 (mV)
     - nominal (mV)
     - settle_ns, nominal (ns)
   * - as drawn at commit 9220273
     - -1.39
     - -1.15
     - -0.35
     - 58.06
   * - follower input on phi2 instead of phi1
     - -1.32
     - -0.95
     - -0.13
     - 57.85
   * - the same and refresh capacitors doubled to 166 fF
     - -1.94
     - -1.13
     - -0.66
     - 60.78
   * - phi2 follower, refresh 333 fF, mirror 6.3/10 um
     - -1.20
     - -1.18
     - -0.02
     - 71.07
   * - phi2 follower, refresh 333 fF, mirror at 20 um and 32 uA
     - -0.84
     - -0.69
     - +0.02
     - 71.10

The doubled capacitors rang against the follower's slow mirror and had not settled in the
14 cycles. The short mirror settled but its own mismatch raised the follower's offset. The
last row holds the follower at its mismatch with a mirror pole four times higher, and is the
design now, with the current and the gates the sizing core then gives. Its refresh gates,
widened for the R C doublet, leave a channel-charge term that the hold gate's charge on
HOLD offsets. On the working design before the core's last current step, one run each, a
hold gate at the least size moved the nominal common mode at ss_hot_low from -0.28 mV to
-0.74 mV, and a pair of 480/10 um moved it to -0.68 mV, so both stay as drawn.

6 Comparator
============

latch_comparator has its own datasheet, the latch_comparator datasheet, with its design,
sizing and bench. In the stage it decides from the stage input VINP and VINN when PHI1B
rises, and its SELECT lines gate the reference switches with phi2. The supply bench runs the
stage with FORCE low, and every one of its eight digits was the sign of its level at each
corner. The other two stage benches force the digit.

7 Second figures
================

Each kind of stage figure is compared once with a hand calculation or a second
simulation. The table gives each at tt, from the run of section 5.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second figure
     - apart
     - test
   * - supply current
     - 0.542 mA
     - 0.520 mA, the sum of design.json's branches (fc_ota 0.350, replica 0.140, bias
       copies 0.030)
     - +4.3 %
     - test_supply_against_the_branch_currents, within 10 %
   * - settling time
     - 58.1 ns
     - 54.5 ns, the sizing core's slew and linear time at tt
     - +6.6 %
     - test_settling_against_the_sizing_core, within 15 %
   * - settling post-processing
     - slewed and exponential steps
     - their settling time by hand
     - under 0.1 ns
     - test_settling_matches_the_first_order_hand_calculation
   * - loop gain
     - 78.25 dB in transient
     - 77.68 dB in AC at the held point
     - 0.56 dB
     - the bench itself, within 3 dB
   * - loop gain
     - 78.25 dB
     - 78.27 dB, the sizing core's prediction at tt
     - 0.02 dB
     - none; read from design.json
   * - feedback factor
     - 0.4705 in AC, Cin at the held point
     - 0.4643, the sizing core's C1 / (C1 + C2 + Cin + Cpar)
     - +1.3 %
     - none; read from design.json

The transient and AC loop gains differ by 0.56 dB because the transient figure averages the
gain over outputs of -0.9 V and +0.9 V while the AC figure is the gain at +0.9 V. The
settling bench counts its step from the previous residue and the sizing core from a step of
1.0 V a side, and the bench also carries the switches and the CMFB capacitors.

8 Limits
========

The stage is a schematic. Its rows hold on the schematic only, and signoff/pending keeps
each of them open on its layout item.

The loop bench checks saturation by the devices' own operating values, reached by their
schematic names such as xdut.xota.xm1. Extraction renumbers devices, so on an extracted
stage the check will need node voltages instead. The held point starts from the transient's
values of a fixed list of nets and of every inner net of latch_comparator, also by schematic
names.

The holds are 1e12 H chokes, not the plan's 1 TOhm resistors. Through 1 TOhm the leakage of
about 0.1 pA to 0.6 pA on the summing nodes and the CMFB node moved them 0.13 V and 0.61 V off
their holds at ff_bcs, and the operating point either failed or settled with the P-side NMOS
cascode at 46 mV. A choke is a short at DC and 6e14 Ohm at 100 Hz, and it adds no noise.

The output common mode at the end of phi2 carries the follower's offset, the refresh
capacitors' mismatch times half the differential output, and the net channel charge of the
refresh and hold gates. The first two move with mismatch and the last with the corner.
Section 5.3 gives the samples at ss_hot_low, and no other corner has been run with mismatch.

`make stage-extracted` runs the settle and supply benches on the stage with the extracted
fc_ota and cap_array. The loop bench cannot run there, since its saturation probes name the
schematic's devices (the second paragraph of this section), and the target fails on it.

The supply current counts VDD and the 10 uA of IBIAS, which the bench draws from VDD. The
clock phases, the references and VCM come from the bench's sources, so the current of the
phase drivers and of the reference buffers is not in the figure.

The figures hold at 10 uA into IBIAS. The settling time rises as IBIAS falls, and with IBIAS
20 % low a full-scale step misses 80 ns at ss, 85 C, 3.0 V with wcs capacitors and a
switched next stage as the load, so IBIAS must be held close to 10 uA.
