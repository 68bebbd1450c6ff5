.. ----------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ----------------------------------------------------------------------

=============
Design review
=============

1 First review
==============

The plan was reviewed once before any design work, by hand calculation only. Nine faults
were found and the plan was fixed for each, with no requirement eased. The table gives each
finding with its failing case, its severity, the fix now in the plan and the test or run that
covers it in this project. Where that test belongs to a part not built yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The noise figure divided the input-referred sampling noise by the gain, so 100 uV read
       as 68.6 uV and the halved capacitor passed.
     - high
     - Only the amplify-phase part is divided by the gain.
     - test_review_r1_divides_only_the_amplify_part_by_the_gain in
       tests/test_sizing_equations.py works the review's case (85 uV and 102 uV at G 1.9365
       give 100 uV), and test_review_r1_total_divides_only_the_amplify_part in
       tests/test_sizing_stage.py holds every predicted total of design.json to the formula.
       The OTA bench refers its amplify-phase noise to the input by the gain alone
       (design_ota_amp_noise). The trnoise second simulation and the sampling_cap_halved fault
       come with the noise bench, not built yet.
   * - R2
     - The settling budget left out slewing, so 50 uA a side settled in 87 to 91 ns at ss_wcs.
     - high
     - Slewing and linear settling are sized together at ss_wcs.
     - test_review_r2_slewing_and_linear_settling in tests/test_sizing_equations.py works the
       review's case (27.5 ns of slewing and 52.1 ns of linear settling), and
       test_review_r2_settling_counts_slewing_at_the_slow_corners in tests/test_sizing_stage.py
       checks that the sizing core meets its 64 ns aim at ss_wcs and ss_hot_low with slewing
       counted. The sized fc_ota carries 70 uA a side. The stage settling bench gives
       61.9 ns at ss_wcs on the schematic (signoff run at commit 3879bb2). The
       tail_half_width fault is not built yet.
   * - R3
     - Cs sized at 27 C and nominal capacitance gave up to 139 uV at ff_hot_low.
     - high
     - Noise budgeted at 85 C with bcs capacitors, Cs of 1.4 to 1.55 pF a side.
     - The sizing core solves Cs at ff_hot_low (85 C, bcs) with the summing-node parasitic and
       the amplify share, and test_review_r3_noise_is_sized_at_85c_with_bcs in
       tests/test_sizing_stage.py checks that this corner is the worst, that it meets the aim
       and that 27 C with typical capacitors would have asked for a unit capacitance at least 9 %
       smaller. The sized array holds 31 units of 5.9 um, 1.65 pF a side, above the plan's
       1.4 to 1.55 pF, since the core aims the total at 114 uV (95 % of the budget) with its own
       amplify share of 73 uV and 185 fF on the summing node. The noise bench at ff_bcs and
       ff_hot_low is not built yet.
   * - R4
     - One warm-up cycle could not start the switched-capacitor CMFB.
     - high
     - Start from .ic at the operating point, warm-up count from the CMFB ratio, settled-start
       check.
     - Every stage bench (loop, settle, supply) starts from .ic without uic and converts its
       first level sc_cmfb.warmup_cycles times, 14 with the CMFB follower of section 4
       (cmfb.warmup_cycles, tested by hand in tests/test_sizing_periphery.py). stage.settled_start
       then fails the bench unless the output common mode is within 1 mV of VCM and the last
       two warm-up residues agree within a fifth of the settling band (0.01 % FS for
       stage1). tests/test_bench_stage.py puts each limit
       just past its edge in both signs. In tests/test_stage_schematic.py the settling bench
       started with its outputs at the 3.3 V rail and its CMFB node at ground fails the check
       after six warm-up cycles, and started with its outputs 0.5 V high, the count's own
       bound, it passes within the count. A warm-up at mid-scale, a listed miss with the
       replica reference (2.5 mV at tt), now meets the rule.
   * - R5
     - Small-signal benches had no DC operating point on the capacitor-only nets.
     - high
     - Hold each such net through 1 TOhm, check saturation, measure loop gain in transient
       with AC as the second figure.
     - The OTA bench holds its summing nodes through noiseless 1 TOhm resistors with gmin at
       1e-15 S. The stage loop bench measures A0 in transient across two held residues, then
       holds the summing nodes and the CMFB node at their settled values, taken relative to
       the outputs so that both loops stay closed at DC, and fails unless the AC loop gain
       agrees within 3 dB, the held point lies within 5 mV of the transient's and the input
       pair, both cascodes and both sink halves have 50 mV above Vdsat. It departs from the
       plan in the hold element. Through 1 TOhm the pA leakage of ff_bcs moved the held nets
       up to 0.61 V and the operating point failed or found the N cascode at 46 mV, so the
       stage holds are 1e12 H chokes, a short at DC and 6e14 Ohm at the 100 Hz of the AC
       analyses. Holds at fixed values left the held outputs at 0 V and the NMOS cascodes at
       27 mV in the first run. At commit 3879bb2 the two loop gains lay 0.54 dB to 0.59 dB
       apart at the CI corners. The agreement, the saturation margin and the held point each
       have cases just past their limits in tests/test_bench_stage.py.
   * - R6
     - Parallel chunks loaded the corner models four times.
     - medium
     - All conversions of a corner in one ngspice process.
     - src/arcsize/sim/batch.py runs one deck a job, one job a corner or sample, and never
       splits a deck. test_sweep_of_three_corners_starts_one_ngspice_a_corner in tests/test_sim_batch.py counts
       three ngspice processes for three corners. Each stage bench converts every level of a
       corner in one process, which tests/test_stage_schematic.py counts for the settling and
       supply benches, and the lookup tables and the switch sizing run one job a corner on the
       runner.
   * - R7
     - One C2 unit removed from one side left the gain at 1.906, inside the window.
     - medium
     - C2 is one parameter drawing both sides, and the fault lowers it by one unit.
     - The cap_array template and generator draw both sides from one c2_units. The
       c2_unit_removed fault and the one-side listed miss come with the transfer bench.
   * - R8
     - The comparator threshold and normal mode were never measured.
     - medium
     - Comparator bench with FORCE low, offset and decision time as design rows.
     - The comparator bench bisects the threshold of latch_comparator with FORCE low at each
       corner and over 40 mismatch samples, and gives the offset and the decision time, held
       by design_comparator_offset (16 mV, half the over-range room at G = 1.9375) and
       design_comparator_decision (the comparator's share of the half period, 4.5 ns for
       stage1, 10 ns before the share followed the decision time). The supply bench runs
       the stage with FORCE low and fails unless every digit is the sign of its level. tests/test_bench_comparator.py holds
       the bisection, the worst picks in both orders and the garbled and missing outputs, and
       a deliberately unbalanced pair in tests/cases/ moves the threshold by the 5 mV that the
       hand calculation gives. At commit 3879bb2 the offset lay within 7.86 mV over the 40
       samples and the decision time within 1.99 ns at the CI corners, both on the schematic.
   * - R9
     - The fault line of the CI budget was several times short.
     - medium
     - One entry per fault, costed as rebuild, extraction and benches, and measured CI times.
     - doc/ci_budget.rst records the measured CI time of this first part. Faults are not
       built yet.

2 Second review
===============

A second reading of the plan found two more cases. Each was tried with the shortest
simulation that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - case
     - failing case
     - finding here
     - cover
   * - 1
     - Ramp-ordered levels hide incomplete input sampling. A small phi1e switch leaves a share
       of the previous sample, which a 15.6 mV step between levels turns into a constant
       offset that no slope, INL or settling figure shows.
     - Holds for the plan. The switches and the stage are not built yet, so no simulation
       was run.
     - The design row design_sampling_memory (residue change after a previous input at the
       opposite end of full scale, 0.05 % FS at most) is written in
       signoff/residue_stage.toml and listed in signoff/pending until the stage and its bench
       exist.
   * - 2
     - Noise integrated from 10 kHz leaves out the OTA's flicker noise below it.
     - Holds, but smaller than the case supposes for this OTA. On the extracted fc_ota the
       amplify-phase noise at the stage input read 69.3 uV from 1 Hz against 65.6 uV from
       10 kHz at tt, and 76.6 uV against 72.1 uV at ss_hot_low (ota bench in
       `signoff run -D corners=full` at commit 1a3ba3c). The flicker below 10 kHz adds about
       6 % to the figure.
     - The OTA bench integrates from 1 Hz with noiseless holds (design_ota_amp_noise), and
       prints the 10 kHz figure beside it. The stage noise bench, the sizing estimate and
       the trnoise check must start at the same 1 Hz. They are not built yet.

3 Review of the first cells
===========================

A review of the signed-off fc_ota and cap_array, run on their extracted netlists at ss, 3.0 V
and 85 C with wcs capacitors, found five faults. The table gives each with its failing case,
the repair and the rows and tests that cover it. The figures after the repair are the
worst over the ten corners of `signoff run signoff/residue_stage.toml -D corners=full` at
commit 3ce7fe0, on the hand-sized cells of that time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - repair
     - rows and tests
   * - 1
     - SUMP and SUMN ran side by side on TopMetal1 over a DUMMY sheet, 339 fF a side in the
       differential half-circuit, and the feedback factor fell from about 0.49 to 0.40.
     - high
     - cap_array redrawn as one block a side under its own TopMetal1 links, the two exits
       8.3 um apart beside a dummy row, and no DUMMY metal under a summing node. The
       summing-node parasitic is 22.8 fF a side and each bottom plate's 81.4 fF. The ota
       bench takes the feedback factor from the extracted array and the OTA's input
       capacitance, 0.464 at tt, and checks it against a copy whose summing nodes divide a
       driven output.
     - design_cap_sum_parasitic and design_cap_plate_parasitic (120 fF each). The parasitic
       sums against a hand-placed netlist and the feedback factor's checks in
       tests/test_bench_cap.py and tests/test_bench_ota.py, and the sheets' spacing in
       tests/test_cap_array_layout.py.
   * - 2
     - 62 active units filled 12.6 % of a 15,481 um2 cell, the summing channel 46 % of the
       pitch.
     - medium
     - The pitch is the Metal5 plate and its 0.6 um space. The cell measures 7,127 um2.
     - design_cap_area (8,000 um2).
   * - 3
     - SUMP left on the west edge and SUMN on the east, the bottom plates on the south and
       north, about 145 um apart.
     - medium-low
     - Every port leaves on the east edge, which faces the OTA.
     - tests/test_cap_array_layout.py, every pin within 1 um of the east edge.
   * - 4
     - The bias mirrors ran at unequal drain voltages, so the PMOS sources gave 187 to
       200 uA against a 175 to 177 uA tail and the CMFB half sat 17 to 33 mV above VBN.
     - medium-low
     - The NMOS mirrors of IBIAS are 2 um long, the sinks and their diode 3 um, and MB3 is
       re-ratioed 0.75 % under three times MB2. The CMFB half sits within 4.28 mV of VBN.
       It still moves about 7 mV/V with the supply, and reaches 5.97 mV at ss_cold with a
       3.6 V supply, which is not one of the ten corners.
     - design_ota_cmfb_offset (10 mV), and the mirror lengths and ratios in
       tests/test_render.py.
   * - 5
     - At 3.0 V and 85 C the PMOS cascodes and sources stood about 0.2 V above their Vdsat
       at a 2.0 V output, and the swing drop reached 4.99 dB at ss_hot_low.
     - medium
     - Sources and sinks keep the Vdsat their noise asks for, with 0.12 V to 0.15 V above
       it, and the cascodes are wide for 0.17 V to 0.22 V of Vdsat and take the rest of the
       1.0 V. The swing drop is 2.11 dB at ss_hot_low and 1.90 dB at ff_hot_low.
     - design_ota_swing_drop (3 dB) at every corner of the full set. Its pending row for
       the full set is dropped.

The review also asked for second figures of the OTA rows that had none. The DC gain, the
unity-gain frequency and the phase margin are each compared at tt with a hand figure or a
second simulation in tests/test_ota_second_figures.py, as doc/cells.rst gives them. Its
closed-loop step of 2.0 V settled in 56.5 ns with ideal C1 and C2 and in 71.3 ns with the
old array at ss_hot_low. The step bench gave 54.2 ns with ideal units and 57.0 ns with the
redrawn array on the hand-sized fc_ota.

The sizing core has since replaced the hand sizes. The array generator and the headroom rule
of findings 1, 2, 3 and 5 are its own, and for finding 4 it trims the VBN mirror by
simulation. Over the ten corners of the full run at commit 2ef5325 the sized cells give a
summing-node parasitic of 23.7 fF, an array of 7,623 um2, a swing drop of 2.40 dB at
ss_hot_low and a CMFB half between 6.78 mV below VBN (ff_hot_low) and 1.99 mV above it
(ss_cold). Their closed-loop step settles in 67.3 ns at ss_hot_low. doc/cells.rst gives
every figure with its run.

4 Review of the stage against extraction
========================================

The stage schematic at commit 12d031e was run with the extracted fc_ota and cap_array, under
mismatch, with a moving input and with converter specifications that the tool had not seen.
The shared design review gives its findings in section 5 and the review of the changed plan
in section 6. The table gives the four that the repair of the stage margins covers, U1, U2,
V1 and V2. U3 and U4 are the Nyquist sine bench's, V3 the stage layout's and U6 the tests
repair's, and each stays open there. Section 5 gives U5, V4 and V5.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - repair
     - test or run
   * - U1
     - The output common mode followed a replica of one half of fc_ota. With the extracted
       fc_ota it settled 2.3 to 3.9 mV from VCM against the 1 mV settled-start rule, and in
       mismatch sample 1 at tt 32.7 mV (settle bench, `signoff sim --samples 2` at commit
       12d031e).
     - high
     - The refresh capacitors are charged to the control node as a follower copies it. The
       follower's input tracks the node in phi2 and holds it in phi1, so each phi2 moves
       charge until the output common mode reaches VCM. The refresh capacitors are drawn for
       matching, 302.6 fF, so that their mismatch times half the residue stays at 0.25 mV,
       one sigma, and their gates are widened for the R C doublet. The output-side refresh
       gates stay on until phi1, so the control side opens first at the end of phi2 as it
       does on phi1e. The bias cell keeps only the VBP copy. The follower and the copy draw
       42 uA where the replica and its copies drew 210 uA.
     - The settled start holds at all ten corners of the full set on the stage with the
       extracted fc_ota and cap_array and the wiring allowance, from -0.33 mV at ff_hot_low
       to +0.44 mV at ss_cold (`signoff sim ... settle supply` on the study netlist at commit
       fe6621f), and after warm-ups at a zero residue and at +0.9 V (the stage datasheet,
       section 5.2). test_warmup_at_mid_scale_meets_the_common_mode_rule passes at tt. All 40
       samples of `make settle-mismatch` at ss_hot_low hold the rule, from -0.82 mV to
       +0.42 mV (commit fe6621f). At commit 6cf26af two of them missed it, and the stage
       datasheet, section 5.3, gives the cause and the attempts.
   * - U2
     - The sizing core sized the current for a step of Vref a side, while the open-loop OTA
       leaves the output at -2.19 V at ss_hot_low by the phi2 edge and the step swings up to
       3.2 V. The stage needed 69.4 ns on the schematic and 72.4 ns with the extracted cells
       and the wiring allowance against the core's aim of 64 ns.
     - high
     - The core predicts the edge voltage from the phi1 drift of the open-loop OTA, shares
       C1's charge with the output at once when the feedback switch closes, then slews and
       settles with the switches' resistance and capacitance, the plates' parasitics and the
       folding pole (the Sizing core datasheet, section 3). It asks for 100 uA a side where
       it asked for 70 uA, and adds a current step when the drawn unit misses the aim. The
       supply is 0.531 mA at tt on the study netlist.
     - test_settling_against_the_sizing_core holds the core's step at the settle bench's own
       edge within 5 % of the bench at tt and ss_hot_low on the schematic, and
       test_edge_voltage_against_the_sizing_core the edge voltage to a ratio of 0.75 to 1.05.
       On the stage with the extracted fc_ota and cap_array and the wiring allowance the
       settle bench gives 56.25 ns at ss_hot_low, inside the aim of 64 ns, and at most that
       at the other nine corners (commit fe6621f). The 40 mismatch samples there settle in
       at most 58.55 ns.
   * - V1
     - The settle bench's step had to hold the largest swing that any stage bench takes from
       the phi2 edge, which no bench printed.
     - medium
     - Every stage bench prints swing_v, the largest change from the output at the phi2 edge
       to its residue over every conversion after the first.
     - test_settle_steps_hold_the_largest_swing in tests/test_stage_schematic.py at tt. On the
       schematic the settle, supply and loop benches swing 2.749, 1.834 and 2.010 V at tt and
       3.184, 2.385 and 2.509 V at ss_hot_low (`signoff sim --schematic` at commit 9f0fa40).
   * - V2
     - With refresh equal to sense an integrating loop needed more warm-up than the 11 cycles
       of the replica's count, and a 30 mV mismatch start failed the settled-start check.
     - high
     - The loop falls by the slower of Cs / (Cs + Cr), 0.21, and the follower's ringing,
       taken as 0.5, each cycle once the follower holds the control node, one cycle after
       the start. The count takes a 0.5 V start of the output common mode to 0.1 mV, 14
       cycles. The bound covers the 0.41 V that the
       control node's start at the typical VBN gives at ff_hot_low with the extracted
       fc_ota, and the 114 mV to 119 mV of the samples seen at ss_hot_low.
     - test_warmup_cycles_by_hand and test_warmup_just_past_a_whole_cycle_takes_one_more in
       tests/test_sizing_periphery.py. test_stage_started_at_the_start_bound_settles starts
       the outputs 0.5 V above VCM and passes the rule within the count at tt.

5 Repair for every converter
============================

Two converter specifications that the project had not seen were sized with the tool at
commit 12d031e and both were refused by its own constants (shared design review, U5). The
table gives U5, V4 and V5 and the findings of that run, each with the change that covers it
and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The VBN trim read a non-physical operating point, a CMFB half 164 V above VBN with the
       control sink at 5.6 of 79 uA, and then failed its pass count.
     - high
     - A trim reading is physical only with both sink halves above zero and within the side
       current and the CMFB gate between the rails. A pass outside fails naming the point,
       and the search trims the candidate with the next-least current.
     - test_trim_reading_just_past_each_limit_is_non_physical,
       test_just_physical_trim_reading_passes and
       test_failed_trim_goes_on_to_the_next_candidate in tests/test_sizing_lengths.py.
   * - F2
     - At 0.02 % gm/Id 15 to 18 met the 74 dB loop-gain need but not its 6 dB margin, with
       the lengths of ota.ROLES fixed. gm/Id 10 to 14 failed on an iteration start fitted to
       stage1's budget, and the width search could raise at a point outside the tables.
     - high
     - The ROLES lengths are a floor. The cascodes, sinks, sources or input are lengthened a
       table step at a time, the step that raises the worst loop gain most first, until the
       drawn design meets the need and its margin. The iteration starts from the
       specification, the amplify noise moves with 1/Cs in each step, and the width search
       bisects on feasibility.
     - test_slow_converter_sizes_longer_gain_devices_than_stage1,
       test_stage1_keeps_the_floor_lengths, the length-search, width-search and start tests
       of tests/test_sizing_lengths.py. stage_slow sizes with 1.5 um cascodes and a
       predicted 80.26 dB against 79.98 dB.
   * - F3
     - A faster converter's 40 ns settling time was clipped in silence to the 30 ns of phi2
       that a fixed 10 ns comparator share and two 5 ns gaps left.
     - high
     - The comparator's share is its predicted decision time at ss_hot_low times 2, on a
       0.5 ns grid, 4.5 ns for every converter in specs/. The gaps are the clock's. A phi2
       shorter than the specified settling time fails naming both times, and the settling
       budget is the specified time.
     - test_allocation_longer_than_phi2_fails_naming_both_times and its neighbours in
       tests/test_sizing_equations.py, the share tests in tests/test_sizing_comparator.py,
       which also hold the prediction against the stage1 bench times of
       tests/cases/comparator_decision_stage1.json (the Comparator datasheet).
   * - F4
     - The switches' node range of 0.95 V to 2.05 V covered a 2.0 Vppd swing only, the
       sampling-memory limit was stage1's 0.05 % and the comparator's offset row was set at
       G = 1.9375.
     - medium
     - The node range is the common mode plus and minus a quarter of the full scale and
       0.05 V. The memory limit is the converter's accuracy. The offset row is half the
       over-range room at the target gain.
     - The range, memory and offset-row tests of tests/test_sizing_periphery.py and
       tests/test_sizing_comparator.py, with a 2.4 Vppd and a 0.1 % specification.
   * - F5
     - The benches held stage1's full scale, references, settling band, steps, levels and
       node-set hints.
     - high
     - Every bench reads the full scale and the accuracy from design.json, and takes Vref,
       the band, the steps and the levels from them, the node-set hints from the operating
       point and the comparator's times from the clock. stage1's decks are unchanged apart
       from the clock.
     - tests/test_bench_converter.py builds every bench from a copy of design.json at
       1.6 Vppd, 0.1 % and 10 MS/s and fails a missing or garbled entry.
   * - F6
     - The loop bench's hold chokes stayed in the circuit through its warm-up transient. On
       the faster design 1.9 uA sat in the CMFB-node choke and the common mode ran to 3.0 V.
     - medium
     - Each choke has 1e18 ohm in series through the transient, which the held point
       replaces with 1 mohm. The bench prints the largest choke current of the transient and
       fails above 1 fA.
     - test_choke_current_just_past_its_limit_fails in tests/test_bench_stage.py. On stage1 the loop gain moved
       by at most 0.0003 dB and the choke carried 0.41 aA in the warm-up at tt
       (tests/test_stage_schematic.py, one run).
   * - F7
     - render.SIZES fixed build/stage1/design.json for every bench and render, signoff read
       netlists/ of one design, and `make install` pointed the machine-wide editable install
       at the checkout that ran it.
     - medium
     - Every bench takes `--design`, render and layout take `--sizes`, and the schematics of
       each design live under netlists/NAME/. make builds build/venv with the system's site
       packages and installs into it alone.
     - tests/test_cli.py and the bench tests pass the design, and the clean-clone CI run of
       doc/ci_budget.rst installs nothing outside the checkout.
   * - F8
     - netlist/render.py imported the sizing core, which imported render back.
     - low
     - The template rendering moved to netlist/template.py, which imports nothing of the
       package. render.py imports the sizing core, and the sizing core only the template.
     - tests/test_imports.py finds every import circle of the package from its source at any
       depth, and finds the old circle in the tree of commit 12c7c71.
   * - F9
     - The output common mode after the warm-up missed the 1 mV settled-start rule on
       stage_fast at ff_bcs (-1.48 mV) and on stage_slow at every CI corner (+1.22 mV to
       +1.55 mV), so their stage benches gave no figure in sign-off.
     - high
     - None taken yet. The offset is the net of the two refresh gates' charges, the hold
       gate's charge and the follower's lag, which cancel in stage1 by accident (the Sizing
       core datasheet, section 9). One fix, dummies on HOLD and a follower tail from phi1e,
       held all three converters but moved stage1 to -0.72 mV at ff_hot_low, and was not
       taken.
     - The misses stand in signoff/stage_fast.pending and signoff/stage_slow.pending, with
       the study run's loop, settling and supply figures at a 5 mV rule.
   * - U5
     - The tool sized one converter.
     - high
     - specs/ holds stage1, stage_fast at 10 MS/s and stage_slow at 2 MS/s, which differ in
       sample rate, noise budget, full scale, accuracy and gain window. Every target takes
       DESIGN=NAME.
     - CI sizes and renders all three. The Sizing core datasheet, section 9, gives each
       converter's predicted and measured figures with its run.
   * - V4
     - The locked stage1 limits can only be tightened, so a design variable could not sign
       off another converter.
     - high
     - Every other converter has signoff/NAME.toml and NAME.limits.toml, rendered from its
       YAML and design.json with its own gain window, noise budget, settling time and
       accuracy. stage1 keeps signoff/residue_stage.toml.
     - tests/test_views_signoff.py renders the rows from a design with another window,
       budget, time and accuracy, refuses stage1, and fails a missing or garbled entry.
   * - V5
     - Committed netlists of other converters could go stale while CI checked stage1's only.
     - medium
     - CI sizes and renders every converter in specs/, and [[rebuilt]] of
       signoff/residue_stage.toml holds every netlists/NAME/ and the rendered sign-off files
       to that render.
     - signoff's rebuilt check in every CI run.

6 Review of the documents
=========================

The table gives the finding of a review of the documents against the stage as built at
commit 1d02b28.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The documents called the sampling memory unbuilt, left out the settle bench's plain
       load and gave IBIAS no tolerance.
     - high
     - signoff/pending and the stage and cells datasheets state each point.
     - None, a change of documents.
