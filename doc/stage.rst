.. ----------------------------------------------------------------------
.. stage.rst  residue stage schematic, its benches and figures
.. ----------------------------------------------------------------------

=============
Residue stage
=============

1 Design
========

residue_stage is the fully differential flip-around 1-bit MDAC of the architecture, drawn as
a schematic of seven cells. Every cell is rendered from build/stage1/design.json by its
Jinja2 template, and netlists/ holds the committed render. No cell holds an ideal element.
None has a layout yet, so signoff measures the stage rows on the schematic.

The cells are listed below with what each contributes.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - fc_ota
     - folded-cascode OTA, its bias and the CMFB input (the cells datasheet)
   * - cap_array
     - C1 = 16 and C2 = 15 units of 5.9 um a side, 1.648 pF (the cells datasheet)
   * - tg_switch
     - unit transmission gate, sg13_hv_nmos 2.0/0.45 um beside sg13_hv_pmos 5.0/0.40 um
   * - sc_cmfb
     - two sense and two refresh capacitors of 83.3 fF and eight small gates
   * - bias
     - VCMFB from a replica of one half of fc_ota, with copies of its bias generators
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
     - 8
   * - SR1P, SR1N
     - phi2 and digit 1
     - C2P to VREFP, C2N to VREFN
     - 8
   * - SR0P, SR0N
     - phi2 and digit 0
     - C2P to VREFN, C2N to VREFP
     - 8

SUMP drives the OTA's inverting input, so C1P closes the loop on VOUTP. Digit 1 puts +Vref
across C2 and the residue drops by (C2/C1) Vref, as the architecture's digit-1 sign needs.

2 Operation
===========

The clock of the Sizing core datasheet, section 5.1, drives the stage. During phi1 the
bottom plates track the input and the summing nodes sit at VCM. phi1e opens 2 ns before phi1,
which freezes the sampled charge. The comparator evaluates from the fall of phi1, and its
digit reaches the reference switches through the SELECT lines when phi2 rises at 115 ns.
phi2 lasts 80 ns.

No switch resets the outputs. From the end of phi2 to the next phi2 the OTA runs open loop
and follows the kicks of its summing nodes. At tt a held residue of -1.0 V moved to -0.70 V
when phi1 closed and to -0.30 V by the end of the gap, where the input switches had opened and
left the summing nodes 40 mV apart. The step into phi2 therefore starts wherever that drift
has left the output, and the settling bench counts the step from the previous residue.

The bias cell sets VCMFB, the voltage that the refresh capacitors hold against VCM. Its
replica balances one half of fc_ota with the control half's gate on its own output, so the
CMFB node of the stage settles within 0.2 mV of VCMFB at tt.

3 Settled start
===============

The summing nodes and the CMFB node touch only capacitors and gates. Every stage bench
therefore starts its transient from `.ic` without `uic`. The summing nodes and the outputs
start at VCM and the CMFB node at the design's VBN. The bench then converts its first level
for as many cycles as sc_cmfb.warmup_cycles gives, 11 for stage1, and fails unless the output
common mode at the end of the last warm-up phi2 lies within 1 mV of VCM and the last two
warm-up residues agree within 0.01 % FS.

The common mode the stage settles to depends on the residue, through the sinks' and
cascodes' drain voltages. The table gives the common mode at the end of the twelfth
conversion of one level at tt, with each level's digit forced to 0 (stage transients on the
schematic at commit 332a43b).

.. list-table::
   :header-rows: 1

   * - residue (V)
     - output common mode against VCM (mV)
   * - -1.0
     - +0.04
   * - -0.5
     - +1.65
   * - 0.0
     - +2.53
   * - +0.5
     - +1.67
   * - +0.9
     - +0.34

The check at 1 mV therefore holds where a bench starts near full scale, as all three do. The
settling and supply benches warm up at a residue of -1.0 V and the loop bench at -0.9 V. A
bench that warmed up at mid-scale would fail it at tt with a common mode 2.5 mV high. That is
a weakness of the CMFB against the architecture's 1 mV rule, and
test_warmup_at_mid_scale_meets_the_common_mode_rule in tests/test_stage_schematic.py keeps it
as a listed miss.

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
settle_ns is the slower of the two steps.

**supply** warms up at -1.0 V with the comparator deciding, then converts eight levels
(-0.9, 0.7, -0.3, 0.1, 0.5, -0.7, 0.3 and -0.1 V) with FORCE low. idd_ma is the mean current
from VDD over those eight whole periods, the 10 uA of IBIAS included. The bench fails unless
each digit is the sign of its level.

**loop** warms up at the input whose ideal digit-0 residue is -0.9 V, then converts the
inputs for -0.9 V and +0.9 V, each with phi2 held for 1 us. A0 is -dVout/dVx over the two
held points, with Vx the differential summing-node voltage. The same process then holds the
clocks in phi2 and each summing node and the CMFB node at its settled value through a
noiseless 1 TOhm resistor, with gmin at 1e-15 S. Two AC analyses at 100 Hz follow. With AC on
the references, -vout/vx gives A0 in AC. With an AC current into the outputs, vx/vout gives
the feedback factor of the stage as drawn, Cin at that point included. loop_gain_db is the
transient A0 times that factor. The bench fails unless the AC figure agrees within 3 dB, the
held point's output lies within 50 mV of the transient's, and the input pair, both cascodes
and both sink halves have Vds at least 50 mV above Vdsat.

The holds are taken relative to the outputs. Each summing node's resistor ends on its output
less the settled difference, and the CMFB node's on the output common mode less its settled
difference. A hold to a fixed value leaves both loops open at DC. In the first run such holds
left the held outputs at 0 V with the NMOS cascodes at 27 mV, because pA of leakage outweighs
the 50 uV that set the output. The relative holds close both loops at DC and put the held
point within 1 mV of the transient's. Their 2 s time constant leaves the transient alone, and
at 100 Hz they carry under 0.1 % of the capacitive feedback.

**comparator** is the comparator bench on latch_comparator, described in section 6.

5 Measured figures
==================

FIGURES_PENDING

6 Comparator
============

COMPARATOR_PENDING

7 Second figures
================

SECOND_PENDING

8 Limits
========

LIMITS_PENDING
