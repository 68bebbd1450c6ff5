.. ----------------------------------------------------------------------
.. sizing.rst  sizing core, its budgets and its predictions
.. ----------------------------------------------------------------------

=============
Sizing core
=============

1 Flow
======

The sizing core turns a stage specification into every size of fc_ota and cap_array.
`make size` runs `arcsize size specs/stage1.yaml`, which writes build/stage1/design.json with
the sizes, the budgets, the operating point and the predicted figures at six corners. The
fc_ota and cap_array templates and layout generators read only that file, so the committed
netlists name stage1.yaml in their first line. Nothing is written when the specification or
the sizing fails, and the command stops with the file, the key or the reason.

The core reads the kit three times. The lookup tables of sg13_hv_nmos and sg13_hv_pmos come
from one ngspice DC sweep a corner (L, VGS, VDS and VSB, devices 10 um wide with one finger),
cached under build/tables/ by a hash of the kit's model files. The cap_cmim densities come from
cornerCAP.lib and capacitors_mod.lib, 1.5 fF/um2 and 40 aF/um at typical, with the area part
scaled by 0.9 at bcs and 1.1 at wcs. The unit transmission gate of the switches is simulated
at each corner before the iteration, for its on-resistance and its terminal capacitance,
since the amplify step counts the switches (section 3.7).

The chain below runs in this order. Cin depends on the input pair, the pair on the current,
the current on the load and the feedback factor, and both of those on Cs and Cin, so steps 3
to 6 repeat as a fixed-point iteration until every iterate moves less than 1e-4. After 30
iterations the run fails with the last two iterates. The first iterate comes from the
specification alone: the amplify part takes a quarter of the aimed noise power, kT/C the
rest on a Cs whose summing node carries a tenth of Cs as Cin besides the wiring, and the
current slews and settles a side's whole swing of Vref on the next stage's Cs and
C1 (1 - beta) within the settling aim.

1. Unit counts from the target gain.
2. Settling allocation in the half period.
3. Cs from the noise budget at 85 C with bcs capacitors.
4. Feedback factor and effective load.
5. Side current from the amplify step at the slow corners.
6. fc_ota from the tables, and its input capacitance and noise.
7. Rounding, a simulated trim of the VBN mirror, and the predictions.

2 Specification
===============

specs/stage1.yaml holds the stage's requirements with units in the key names. src/arcsize/spec.py
reads it strictly. An unknown, missing or repeated key, a wrong type, a gain outside 1 to 2 or
outside its own window, a non-positive budget or time, a full scale that does not fit the
lowest supply, a settling time beyond the half period and a reversed range each stop the run
with the file and the key. tests/test_spec.py also holds the file no looser than the locked
limits and corners of signoff/.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - sample_rate_hz
     - 5 MS/s
   * - supply_v, supply_min_v, supply_max_v
     - 3.3 V, 3.0 V, 3.6 V
   * - full_scale_vppd
     - 2.0 V peak to peak differential
   * - noise_budget_vrms
     - 120 uV
   * - settling_accuracy_pct, settling_time_s
     - 0.05 % of full scale in 80 ns
   * - target_gain, gain_min, gain_max
     - 1.94 in 1.90 to 1.98
   * - temperature_min_c, temperature_max_c
     - -40 C to 85 C

3 Budgets
=========

3.1 Unit counts
---------------

The counted gain (C1 + C2)/C1 never exceeds the target, which keeps the over-range margin that
a gain below 2 buys. The smallest total count whose gain falls short of the target by at most
an eighth of the room to the lower window edge (0.005 for stage1) wins, provided that the gain
at the worst open-loop gain stays inside the window. For 1.94 that is C1 = 16 and C2 = 15
units a side, a gain of 1.9375.

3.2 Settling
------------

The half period holds the comparator's share, two non-overlap gaps and phi2. The share is
twice the comparator's predicted decision time, rounded up to 0.5 ns (the comparator
datasheet, section 2), and each gap is the clock generator's 5 ns. For stage1 the prediction
is 2.10 ns, so the share is 4.5 ns and phi2 lasts 85.5 ns of the 100 ns half period. The
settling budget is the specified time, 80 ns, and never more. A phi2 shorter than the
specified time stops the run with both times named, so no specification is cut to fit its
clock. The design aims at 80 % of the budget, 64 ns, at ss_wcs and at ss_hot_low, the
slowest corner of the full set. The side current is the least that settles the amplify step
of sections 3.5 to 3.7 within the aim at both corners, to 0.5 mV a side, half of 0.05 % of
the 2.0 V full scale.

3.3 Noise
---------

The total is aimed at 95 % of the budget, 114 uV, at ff_hot_low (85 C, bcs capacitors),
where it is largest. The sampled part is the charge frozen on the summing node over Cs,
2kT (Cs + Cp) / Cs^2 differential, with Cp the OTA input capacitance and a wiring allowance
of 2 % of Cs. The amplify part is the OTA's input-referred white and 1/f density, from the
tables' drain noise of pair, sources and sinks, through a one-pole closed loop from 1 Hz,
referred to the input by the gain alone.

    v_in^2 = v_samp^2 + v_amp,out^2 / G^2

Cs is the root of the sampled part at what the amplify part leaves, and the unit side is
rounded up to 0.05 um. The amplify part falls about as 1/Cs through the load, so each step
of the iteration takes it as its last power times the last Cs at the noise corner and solves
both parts for the new Cs. Taken as a fixed power, it moved Cs against itself, and the
iteration swung and diverged wherever it outweighed the sampled part (stage_slow at gm/Id 10
to 13).

3.4 Feedback factor and load
----------------------------

beta = C1 / (C1 + C2 + Cin + Cpar) at each corner, with Cin from the tables (gate capacitance
with overlaps) and Cpar the 2 % wiring allowance. The effective load of a side is the next
stage's Cs, C1 (1 - beta), an allowance of 10 % of Cs for the CMFB capacitors and the drain
capacitance of the two cascodes. design.json gives the load at tt as fc_ota.load_pf, which
the ota and step benches use. The noise and the closed-loop bandwidth take this load. The
amplify step counts the switches and the plates as well (section 3.7).

3.5 Edge voltage
----------------

No switch resets the outputs, so the step into phi2 starts wherever the open-loop OTA has
left its output. The core predicts that voltage from the drift of phi1. The saturated swing
of the operating point is no bound, because the open-loop output passes it into triode. At
ss_hot_low the output stacks saturate within 0.83 V a side of the common mode, and the stage
reached -2.19 V differential at the phi2 edge from a residue of -1.0 V (settle bench on the
schematic at commit 12d031e). A bound at the rails, 3.0 V differential, would size for up to
0.8 V more step than the stage takes.

At the start of phi1 the bottom plates step from what the last conversion left on them to
the new input, through the sample switches, while the summing node returns to VCM through its
own switch. The OTA, open loop, draws gm times that pulse from its output node, at most
I_side a side. The core solves the pulse of the three-node RC network and integrates the
OTA's current into the open output node. It takes the largest step, from a residue of -Vref
to an input of +Vref, which moves both plates by 2 Vref. Past its saturated swing an output
stack works as a resistor, so the current of that side falls in proportion to its voltage,
and the CMFB holds the two sides about the common mode. The saturated swing runs from the
sinks' drain voltage plus the N cascode's Vdsat to the supply less the sources' drop and the
P cascode's Vdsat, at each corner from the tables. No step of the drift carries the output
past a rail.

The model leaves out three smaller movements. The switches' channel charge moves the output
toward zero when phi2 falls and away from it when phi1 falls, and an output driven into
triode relaxes back a little during phi1. The table gives each movement in the stage
waveform next to the core's drift (settle bench on the schematic, `signoff sim
signoff/residue_stage.toml settle --schematic` at tt and at ss_hot_low with `-D
corners=full`, commit 1fe3fca). The left-out parts sum to +0.06 V at tt and +0.34 V at
ss_hot_low, so the core's edge lies 0.24 V and 0.22 V beyond the stage's.

.. list-table::
   :header-rows: 1

   * - corner
     - kick at the phi2 fall (V)
     - phi1 pulse (V)
     - relaxation in phi1 (V)
     - kick at the phi1 fall (V)
     - edge, stage (V)
     - drift, core (V)
     - edge, core (V)
   * - tt
     - +0.376
     - -0.929
     - +0.005
     - -0.318
     - -1.866
     - -1.102
     - -2.102
   * - ss_hot_low
     - +0.343
     - -1.596
     - +0.160
     - -0.166
     - -2.259
     - -1.480
     - -2.480

3.6 Amplify step
----------------

Closing the feedback switch shares C1 with the output node at once, since C1's bottom plate
holds the sampled input. Charge is conserved on the summing node and on the output joined to
C1's plate, so the output node's own capacitance C_out carries the edge voltage into the
sharing and C1 with its plate capacitance C_plate the input. The error that remains is

    e0 = [C_out (V_final - V_edge) + (C1 + C_plate) (V_final - V_in)] / C_eff

    C_eff = C_out + C_plate + C1 (1 - beta)

For the steps of the settle bench the input equals the residue, and only C_out / C_eff of
the swing, about 0.77, is left to the OTA. The one-pole formula of the whole swing gives
85.5 ns for the 3.19 V step that the stage settled in 69.43 ns at ss_hot_low (commit
12d031e). The OTA slews at I_side / C_eff until the error falls to Vsr = 1 / (beta gm/Id) a
side, and the closed loop settles the rest.

The closed loop of phi2 is a state model of the output, the two bottom plates and the OTA's
current, with the summing node following the plates as a capacitive divider. The feedback
switch sits between the output and C1's plate and the reference switch between C2's plate and
its reference. The OTA's current follows gm times the summing node through the folding pole
of the tables. Slewing leaves the output and C1's plate at Vsr and the OTA at I_side. The core
takes the model's modes from there and finds the last time the output's error leaves the
band. A loop that the switches and the folding pole make unstable stops the sizing.

The table shows what each part does at the stage's own edge voltage (the design and runs of
section 3.5, rising step). The switches' capacitance slows the step by 3 ns to 3.4 ns and the
folding pole, which leaves the loop slightly underdamped, speeds it by 3.5 ns to 3.9 ns. The
switch resistance moves it by less than 0.1 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - whole swing, one pole (ns)
     - C1 shared (ns)
     - with the switches' capacitance (ns)
     - with their resistance (ns)
     - with the folding pole, the core (ns)
     - stage (ns)
   * - tt
     - 54.47
     - 47.18
     - 50.17
     - 50.12
     - 46.63
     - 47.04
   * - ss_hot_low
     - 64.06
     - 55.06
     - 58.48
     - 58.41
     - 54.55
     - 55.78

3.7 Network of the step
-----------------------

The core builds one side of the stage around the OTA at each corner. The unit transmission
gate's worst on-resistance over the node range and its terminal capacitance at VCM, closed
and open, come from one ngspice run a corner (src/arcsize/sizing/templates/switch_cap.sp.j2
for the capacitance). A closed unit holds 9.5 fF to 10.2 fF at each terminal and an open one
3.2 fF to 3.4 fF. The unit counts follow the switch sizing of section 5.2 at the iterate's
slowest closed-loop bandwidth, and design.json records the counts that the step took as
amplify_step.units. The table lists what each net of one side carries.

.. list-table::
   :header-rows: 1

   * - net
     - capacitance besides the capacitors
   * - output, phi2
     - next stage's Cs at the corner, the CMFB capacitors' 10 % of Cs, the cascodes' drains,
       the closed feedback units and wiring
   * - output, phi1 and the gaps
     - the same with the feedback units open
   * - C1 bottom plate
     - 10 % of C1 to the substrate, the closed feedback units, the open sample unit and wiring
   * - C2 bottom plate
     - 10 % of C2 to the substrate, the closed and the open reference units, the open sample
       unit and wiring
   * - summing node
     - Cin, the open summing unit and wiring

Each resistance is the unit's resistance over the role's count. The plate share stands for
the extracted array, which holds 85.1 fF on C1's plate of 861 fF and 84.7 fF on C2's of
808 fF (the cells datasheet, section 3). The wiring is 2 % of Cs, 33 fF on every summing,
output and plate net. The summing node's 33 fF covers the array's 23.7 fF, and on the
output and plate nets it stands for the 30 fF of wiring that the stage repair allows.

3.8 Current
-----------

At a fixed input gm/Id the core searches the side current by regula falsi on 1/I, along
which the slewing time is nearly a straight line, until the step time equals the aim within
1e-6. The larger current of ss_wcs and ss_hot_low enters the fixed-point iteration. A larger
current also drifts further in phi1, so the step grows with the current, and the core needs
more current than a fixed step would ask.

4 fc_ota
========

The input gm/Id is chosen from 10 to 18 (1/V). For each value the iteration of section 1
gives a current, and the value with the least rounded current wins, the smaller gm/Id on a
tie. A value whose predicted loop gain at any corner falls below the need plus 6 dB (66 dB
plus 6 dB for stage1) gets longer gain-setting devices (section 4.1). It is refused when no
longer device meets that, or when its predicted phase margin falls below 65 degrees. The
side current is rounded up to 5 uA.

Each device group is sized at tt by the rule below and checked at the hot corners at 3.0 V,
where the headroom is least. The outputs swing 0.5 V a side about a common mode of half the
lowest supply, 1.5 V.

.. list-table::
   :header-rows: 1

   * - group
     - length, floor (um)
     - rule
   * - input pair
     - 0.6
     - gm/Id chosen as above, width from the current density
   * - tail
     - 2.0
     - gm/Id 7, twice the side current
   * - PMOS sources
     - 1.0
     - gm/Id that holds the white noise of pair, sources and sinks to twice the pair's alone, widened until the hot Vdsat leaves the cascode its room
   * - sinks, two halves
     - 3.0
     - as the sources
   * - cascodes
     - 1.0
     - wide for a Vdsat of 0.20 V at the hot corners
   * - bias copies
     - as their main device
     - ratio of the currents, 10 uA from IBIAS, on the kit's 5 nm grid
   * - VCP and VCN diodes
     - 2.0 and 3.0
     - VGS of the cascode plus the source's or sink's Vdsat and 0.13 V

Sources and sinks stand 0.13 V above their Vdsat, and each cascode must keep 0.30 V above its
Vdsat at the swing end. A group whose intrinsic gain at its length falls below its minimum
(40 for the pair, tail and sinks, 30 for the sources, 100 and 60 for the PMOS and NMOS
cascodes) stops the run. The fingers are at most 10 um wide and even in number on the signal
path.

The VBN mirror MB3 sets the sinks' current, which must equal what the sources leave after
the pair, so that the CMFB half sits at VBN. The tables come from 10 um devices with one
finger, and the narrow bias diodes and the sinks' drain voltage leave their balance about
2 % off. The core therefore renders fc_ota and runs one ngspice operating point at each end
of the range, ff at 85 C and 3.0 V and ss at -40 C and 3.3 V, and re-ratios MB3 until the two
CMFB offsets are centred within 0.5 mV. In the design of section 6 two passes left -4.15 mV
hot and +3.99 mV cold on the schematic.

4.1 Lengths and infeasible points
---------------------------------

The lengths of the table above are a floor. The loop-gain need is the settling accuracy's
static error, 66 dB at 0.05 % and 74 dB at 0.02 %, and A0 beta must exceed it by 6 dB at
every corner. When the drawn design of a gm/Id falls short, the core lengthens the devices
whose output resistance sets A0: the NMOS and PMOS cascodes, the sinks, the sources and the
input pair. Each step takes one of them to the next length of the tables (0.6, 0.8, 1.0,
1.5, 2.0, 3.0 and 5.0 um), the one whose step raises the worst predicted A0 beta most at the
iterate's current and unit. A step that breaks the headroom or intrinsic-gain checks of the
sizing, or leaves a phase margin under 65 degrees, is passed over. Once the worst loop gain
meets the need plus 6 dB, the iteration runs again from its last iterate at the new lengths
and draws the design, which passes the same settling, phase-margin and loop-gain checks as
any other. A search that no step can raise stops that gm/Id with the best loop gain reached
and its lengths. design.json keeps the floor, the chosen lengths and each step with the loop
gain it reached under `lengths`. stage1 and stage_fast meet their need at the floor and keep
it. For stage_slow at gm/Id 18 the floor reached 75.2 dB of 80.0 dB at ss_hot_low. The NMOS
cascodes went to 1.5 um (78.1 dB) and the PMOS cascodes to 1.5 um (80.3 dB), and the drawn
design predicts 80.26 dB there. Smaller inputs took the sinks to 5 um as well, and gm/Id 10
the NMOS cascodes to 3 um.

A point outside the tables is infeasible, never an error that stops a search. The width
search of the cascodes and of widened sources and sinks bisects on feasibility: a width whose
current density lies past the top of a table at any corner is too narrow, like one whose
Vdsat exceeds the target, and one under a table's leakage floor is wider than needed. It
fails only when no width from 0.5 um to 2000 um is feasible, and names that range and the
reason at 2000 um. The trim of the VBN mirror accepts a reading only when both sink halves
conduct, neither carries more than the side current, and the CMFB half's gate, VBN plus the
offset, lies between the rails. A pass that leaves that stops the trim with the pass, the
end, the mirror's width and the figures read. The core then trims the candidate with the
next least current, and fails with every refusal named when none is left.

5 Switches, CMFB and bias
=========================

5.1 Clock
---------

One period of 200 ns holds phi1 from 0 to 100 ns, with phi1e falling 2 ns ahead of it, and
phi2 from 109.5 to 195 ns. The 9.5 ns between phi1 and phi2 hold the comparator's share of
4.5 ns and the first 5 ns gap, and phi2 ends one gap before the next phi1. Every edge takes
0.2 ns. design.json gives the times as clock, with the gap as clock.gap_ns and the share as
budgets.comparator_ns, and every stage bench draws its phases from them. Until this change
the share was a fixed 10 ns and phi2 ran from 115 to 195 ns.

5.2 Switches
------------

Every switch is a whole number of one unit transmission gate, sg13_hv_nmos 2.0/0.45 um in
parallel with sg13_hv_pmos 5.0/0.40 um. The core simulates the unit's on-resistance at each
of its six corners over the node range with the gates at the corner's supply, one ngspice run
a corner on the batch runner, and sizes every role at the worst figure. Each side of the
stage swings a quarter of the differential full scale about the common mode, half the lowest
supply, and the range adds 50 mV at each end, widened to whole 50 mV sweep steps. For stage1
that is 0.95 V to 2.05 V, and the worst figure is 2.40 kOhm at ss_hot_low. design.json gives
the range as switches.node_range_v. Each role has its own limit.

.. list-table::
   :header-rows: 1

   * - role
     - limit on the resistance
     - stage1 limit
     - units
   * - feedback (C1 to the output, phi2)
     - 5 % of the closed-loop time constant over C1, at the slowest corner
     - 244 Ohm
     - 10
   * - reference (C2 to VREFP or VREFN, phi2 and the digit)
     - 5 % of the closed-loop time constant over C2
     - 260 Ohm
     - 10
   * - sample (input to C1 or C2, phi1)
     - half the tracking time constant over C1, for 98 ns to 5e-5 of the previous sample
     - 5.30 kOhm
     - 1
   * - summing (summing node to VCM, phi1e)
     - half the tracking time constant over C1 + C2
     - 2.73 kOhm
     - 1

The tracking limit takes a tenth of the sampling-memory row for the previous sample. That row
is the converter's settling accuracy, 0.05 % FS for stage1 (design_sampling_memory), which
leaves 9.9 ns for the tracking time constant. design.json gives the row as
switches.memory_row_pct. Only the summing
switch's channel charge stays on the sampled capacitors, because it opens first. Its charge
depends on VCM and not on the input, so it moves the offset and not the gain. The core still
bounds it as if it all were signal-dependent. The NMOS and PMOS channels of one unit at 3.6 V
net 0.66 fC, which is 0.036 % of Vref on Cs plus its parasitic, against 1.94 % of room between
the counted gain and the nearer window edge. The check fails above a tenth of that room.

5.3 CMFB capacitors
-------------------

sc_cmfb has a sense capacitor from each output to the control node and a refresh capacitor a
side, charged to VCMFB - VCM on phi1 and laid across the sense capacitor on phi2. The sense
capacitor takes 5 % of Cs, a cap_cmim unit of 7.25 um and 80.0 fF. The refresh capacitors
are sized by matching. Charge stops moving between the two only when the mean of the outputs
weighted by the refresh capacitors stands at VCM. A mismatch e between the two refresh
capacitors, their difference over their sum, therefore leaves e Vd / 2 in the output common
mode at a differential output Vd. The kit's cap_cmim mismatch is 1 % over the side in um, so
two units of side a give e a sigma of 1 % / (sqrt(2) a). The core draws the side at which
that term stays at 0.25 mV, one sigma, at a full-scale residue of 1.0 V. That is 14.15 um and
302.6 fF. The units of 7.4 um that took half of a 10 % share before left 0.48 mV, one sigma,
and they set the two misses of the mismatch run of commit 6cf26af (the Residue stage
datasheet, section 5.3).

Each phi2 shares the stored error with the refresh capacitor, so the error falls by
Cs / (Cr + Cs) a cycle, 0.21, once the follower of section 5.4 holds the control node. The
follower's lag rings the loop, and on the study netlist of the Residue stage datasheet the
envelope of the error fell about 0.45 a cycle. The count takes the slower of the two roots,
rounded to 0.5. A start error of 0.5 V then falls below 0.1 mV in 13 cycles, and one more
cycle lets the follower first take the control node, 14 in all.

The start bound covers the corners and the mismatch samples. The benches start the control
node at the typical VBN, and at ff_hot_low the extracted fc_ota needs 82 mV less. The
follower's gate shares charge with the control node at the first phi2, which turns that into
an output common-mode error of 0.41 V. At ss_hot_low the nominal run and mismatch sample 2
started 114 mV and 119 mV off (settle bench on the stage with the extracted fc_ota and
cap_array, commit 6cf26af).

In phi2 each refresh capacitor hangs off its output through two gates. That R C is a
doublet in the load, and the 0.05 % settling sees its slow part. With the least gates,
0.5/0.45 um NMOS and 1.0/0.40 um PMOS at 12.0 kOhm, 302.6 fF gave 3.6 ns a gate, and the
extracted stage settled in 64.93 ns at ss_hot_low against 57.46 ns with the gates widened
3.7 times (settle bench, study netlist, one run each). The core widens the gates until
R Cr is at most 0.2 of the closed-loop time constant at the slowest corner. For stage1 they
are 1.955/0.45 um and 3.91/0.40 um. The control-side gates of the refresh capacitors open
first at both ends of the refresh, on phi1e ahead of the VCM side and on phi2 ahead of the
output side, which stays on until phi1. With all four phi1 gates on phi1 and unit-sized, the
channel charge of the VCM side reached the stored voltage and the output common mode settled
8.3 mV below VCM at tt. With the output side on phi2, its channel charge followed the residue
and put the common mode 2.8 mV above VCM at a zero residue at tt, against 0.44 mV with it on
until phi1.

5.4 CMFB follower
-----------------

A switched-capacitor CMFB holds the output common mode at VCM plus the difference between
the control voltage that balances the sinks and the voltage its refresh capacitors are
charged to. A fixed reference leaves that difference in the output. A replica of one half of
fc_ota left 2.3 to 3.9 mV with the extracted fc_ota and 33 mV in one mismatch sample. The
refresh capacitors are therefore charged to the control node itself. A follower copies it
into VCMFB. Its input gate HOLD tracks the control node in phi2 and holds it in phi1, so the
copy is the voltage the sinks need at the end of the amplify step. Each phi2 then moves
charge until the output common mode reaches VCM. The error left is the follower's offset,
the refresh mismatch of section 5.3 and the gates' channel charge. A copy taken in phi1
differed from the end of phi2 by 0.1 to 0.3 mV, which stayed in the output. The pair's gate
on the control node in phi2 left the settling time as it was, 57.85 ns against 58.06 ns
(extracted stage at ss_hot_low, commit 9220273 with the hold gate on phi2).

The follower is a five-transistor PMOS amplifier in unity gain. Its input pair is 240/10 um,
twelve fingers, so that its offset stays a fraction of the 1 mV settled-start rule. Its NMOS
mirror is 20 um long and as wide as the sinks' current density asks at 16 uA a side, so that
its balanced output sits near the control voltage. Its tail copies the VBP mirror of fc_ota
for 32 uA, from the bias cell's copy of that mirror. The mirror was 40 um long at 8 uA
before, and its pole near one cycle rang the CMFB loop once the refresh capacitors grew. At
half the length and four times the current it keeps its area, and so its mismatch, and its
pole moves up four times. Over 24 seeded samples at tt the follower of 240/10 um alone gave
an offset with a sigma of 0.26 mV, against 0.36 mV with a 120/10 um pair (standalone
operating points, one ngspice run a sample, commit 6cf26af). A pair of 480/10 um halves the
hold gate's channel charge on HOLD, which offsets that of the refresh gates, and moved the
nominal common mode at ss_hot_low from -0.28 mV to -0.68 mV (one run), so the pair stays at
240/10 um. The follower and the copy draw 42 uA.

6 The sized stage
==================

For specs/stage1.yaml the core chooses an input gm/Id of 15, with 100 uA a side, a 200 uA
tail and 200 uA sources, and a unit of 5.8 um. The iteration takes 9 steps. Inputs of 16 to
18 need the same 100 uA, inputs of 11 to 14 need 105 to 120 uA a side, and 10, which needs
longer devices for its loop gain (section 4.1), 130 uA. The drawn unit is rounded up from the iteration's exact side, and the core
adds 5 uA a side while a settling corner then misses the aim. At a gm/Id of 16 that took
100 uA to 105 uA, because 100 uA settled in 64.13 ns. The switches take 10 units for feedback
and 9 for reference. The table below gives the predicted figures of build/stage1/design.json
at commit fe6621f (`make size`). The edge voltage and the settling
time are those of sections 3.5 to 3.7 for the step from -1.0 V to +1.0 V, and the noise is
the total of section 3.3 with Cs at each corner's capacitance.

.. list-table::
   :header-rows: 1

   * - corner
     - A0 (dB)
     - A0 beta (dB)
     - beta
     - load (pF)
     - edge (V)
     - settling (ns)
     - sampled (uV)
     - amplify (uV)
     - total (uV)
   * - tt
     - 84.62
     - 77.78
     - 0.4549
     - 2.551
     - -2.06
     - 50.6
     - 76.8
     - 61.6
     - 98.5
   * - ss_wcs
     - 84.33
     - 77.58
     - 0.4601
     - 2.788
     - -2.28
     - 58.1
     - 72.9
     - 59.4
     - 94.0
   * - ff_bcs
     - 84.89
     - 77.93
     - 0.4487
     - 2.314
     - -1.89
     - 44.0
     - 81.5
     - 64.3
     - 103.8
   * - ss_hot_low
     - 81.11
     - 74.38
     - 0.4608
     - 2.790
     - -2.44
     - 63.2
     - 79.6
     - 65.7
     - 103.2
   * - ff_hot_low
     - 81.97
     - 75.03
     - 0.4495
     - 2.316
     - -2.12
     - 48.7
     - 88.9
     - 71.0
     - 113.8
   * - ss_cold
     - 86.52
     - 79.75
     - 0.4587
     - 2.789
     - -2.16
     - 54.0
     - 64.3
     - 51.8
     - 82.6

The settling time at ss_hot_low binds at the aim of 64 ns. The core sized for a step of
2.0 V until commit 12d031e and chose 70 uA a side. The real step asked for 90 uA, and the
refresh capacitors drawn for matching (section 5.3) add 0.22 pF to each output and ask for
100 uA. The stage's supply current is 0.530 mA at tt of the 2.5 mA allowed (the Residue
stage datasheet, section 5.2). The hand-sized fc_ota that the core replaced carried 90 uA a
side, with an input gm/Id near 13.7.

7 Predicted against simulated
=============================

tests/test_sizing_stage.py runs the ota bench on the committed schematics of fc_ota and
cap_array at tt and ss_wcs and holds the prediction of design.json to it, A0 within 3 dB and
the unity-gain frequency, the supply current and the input capacitance within 20 %. The
bench loads each output with fc_ota.load_pf at every corner, so the predicted unity-gain
frequency is taken at that load. The table below gives the figures that
`pytest -s tests/test_sizing_stage.py -k predicted` printed at commit 1fe3fca, predicted first.
Every case passes, and none is listed as a miss.

.. list-table::
   :header-rows: 1

   * - corner
     - A0 (dB)
     - unity-gain frequency (MHz)
     - supply (mA)
     - Cin (fF)
     - phase margin (deg)
     - amplify noise (uV)
   * - tt
     - 84.96 / 84.92
     - 95.9 / 91.6
     - 0.430 / 0.441
     - 194.5 / 201.4
     - 81.6 / 81.2
     - 62.7 / 67.1
   * - ss_wcs
     - 84.69 / 84.93
     - 94.1 / 89.6
     - 0.430 / 0.439
     - 189.9 / 196.1
     - 82.5 / 81.3
     - 60.4 / 67.2

The extracted run of the full corner set for the cells of commit 2ef5325 (`signoff run
signoff/residue_stage.toml -D corners=full`) gave the same picture at the other corners. The
prediction of A0 fell 1.9 dB to 2.7 dB short at the two hot corners (81.63 dB against
84.28 dB at ss_hot_low), the unity-gain frequency stayed within 7 % and the supply current
within 3 %. The predicted input noise density at 1 MHz lay 6 % to 8 % above the measured one.

tests/test_stage_schematic.py runs the stage's settle bench on the committed schematic at tt
and at ss_hot_low and reads the differential output at the middle of each step's phi2 rising
edge from the bench's waveform. It holds the core's step time at that edge to the bench
within 5 %, for the schematic the bench holds. That is the network of section 3.7 with the
next stage as the bench draws it (1.593 pF at every corner), the sc_cmfb capacitors as drawn
and no plate or wiring allowance. The table gives the figures that `pytest -s tests` printed
for these tests at commit fe6621f. Every case passes, and none is listed as a miss.

.. list-table::
   :header-rows: 1

   * - corner
     - step
     - edge, stage (V)
     - settling, core (ns)
     - settling, stage (ns)
     - apart
     - edge, core (V)
   * - tt
     - rising
     - -1.922
     - 47.17
     - 45.80
     - +3.0 %
     - -2.064
   * - tt
     - falling
     - +1.923
     - 47.18
     - 45.84
     - +2.9 %
     - +2.064
   * - ss_hot_low
     - rising
     - -2.238
     - 54.66
     - 54.25
     - +0.8 %
     - -2.441
   * - ss_hot_low
     - falling
     - +2.235
     - 54.64
     - 54.27
     - +0.7 %
     - +2.441

The same test holds the stage's edge voltage to the core's as a second figure, with the
same sign and a ratio of 0.75 to 1.05. It lies at 0.93 at tt and at 0.92 at ss_hot_low,
where a factor of 2 either way or a swapped sign would fail. The settle bench at all ten
corners of the full set (`signoff sim signoff/residue_stage.toml settle --schematic -D
corners=full -j 2` at commit 50479c7, the design of commit 1fe3fca) settled in 44.23 ns at
ff_bcs to 55.78 ns at ss_hot_low, with the settled start within 0.96 mV of VCM, closest to the
1 mV rule at ff_hot_low. At the four other corners that the core predicts, ss_wcs, ff_bcs,
ff_hot_low and ss_cold, the core's rising step at the stage's edge lies 0.6 % to 1.2 % short
of that run, and the edge ratio is 0.86 to 0.91, by the computation of the test outside it. At the design of commit
12d031e, 70 uA a side, the model of commit 1fe3fca on that design's settle bench waveforms
gave -1.4 % at tt and -2.2 % at ss_hot_low, and on a trial design of 100 uA a side -0.5 % and
-2.1 %.

The settle and supply benches at the two corners on the schematic (`signoff sim
signoff/residue_stage.toml settle --schematic` and `supply`, tt and ss_hot_low with
`-D corners=full`, commit 1fe3fca) gave 47.06 ns and 55.78 ns of settling and 0.666 mA and
0.657 mA of supply current with the replica reference of that commit. With the follower
the supply was 0.470 mA at tt and 0.463 mA at ss_hot_low (commit 6cf26af). The core
predicts 64.0 ns at ss_hot_low for the drawn stage, with its edge 0.22 V beyond the stage's,
the next stage at its wcs value and the allowances of section 3.7, which the schematic lacks.

The stage was also run with the extracted fc_ota and cap_array of `signoff run
signoff/residue_stage.toml --only pex` at commit 1fe3fca in place of their schematics, with
20 fF from each summing node and 30 fF from each output and bottom-plate net to VSS inside
residue_stage as the wiring allowance of the stage repair. The settle bench gave 58.05 ns at
ss_hot_low and 49.42 ns at tt, inside the aim of 64 ns, with edges of -2.216 V and -1.841 V.
The core's step at those edges, with the allowances of section 3.7, the next stage as the
bench draws it and the sc_cmfb capacitors as drawn, reads 56.50 ns and 48.34 ns, 2.7 % and
2.2 % short. That run read its figures past the settled-start check, since the output common
mode settled -3.32 mV and -2.71 mV from VCM against the 1 mV rule with the replica reference
of that commit. With the CMFB follower of section 5.4 the same study netlist (`make
stage-extracted`, commit 6cf26af) passed the settled start at all ten corners and settled in
58.20 ns at ss_hot_low and 49.39 ns at tt. With the refresh capacitors drawn for matching and
100 uA a side it settles in 56.25 ns at ss_hot_low and 48.25 ns at tt (commit fe6621f), where
the core predicts 63.2 ns and 50.6 ns for the drawn stage. The residue stage datasheet,
section 5.2, gives every corner.

8 Limits of the method
======================

The tables hold devices 10 um wide with one finger. Narrow devices and multi-finger drains
differ from them, which the simulated trim covers for the VBN mirror and nothing covers
elsewhere. The output and folding-node capacitances use the one-finger drain junction, which
overstates a shared multi-finger drain. The phase margin is a one-pole loop with the folding
node as second pole, and leaves out the right-half-plane zero of the C1 feedthrough.

The edge voltage leaves out the switches' channel charge at the phi2 fall and the phi1 fall
and the relaxation of an output in triode. At tt and ss_hot_low these leave the core's edge
0.22 V to 0.24 V beyond the stage's, and nothing holds that at other corners, other
converters or under mismatch. The OTA's current in the drift and the step is gm times its
input up to I_side, with no softer transition. The switches' capacitance is taken at VCM,
and the plate and wiring allowances are shares, not an extracted layout of the stage.

The settling aim of 80 % and the noise aim of 95 % are the margins that the formulas get
against the extracted cells. On the extracted cells with the wiring allowance the settling
held its aim at ss_hot_low (section 7), on the nominal devices only. The noise aim has not
been checked against a stage noise bench, which is not built yet.

9 Every converter
=================

specs/ holds three converters. stage1 is the locked design. stage_fast and stage_slow differ
from it in sample rate, noise budget, full scale, accuracy and gain window, and are sized by
the same tool with no hand edit. The table gives each specification.

.. list-table::
   :header-rows: 1

   * - converter
     - sample rate
     - full scale
     - accuracy
     - settling time
     - noise budget
     - gain window
   * - stage1
     - 5 MS/s
     - 2.0 Vppd
     - 0.05 %
     - 80 ns
     - 120 uV
     - 1.90 to 1.98
   * - stage_fast
     - 10 MS/s
     - 1.6 Vppd
     - 0.1 %
     - 30 ns
     - 150 uV
     - 1.88 to 1.97
   * - stage_slow
     - 2 MS/s
     - 2.4 Vppd
     - 0.02 %
     - 200 ns
     - 80 uV
     - 1.93 to 1.99

The core sized each one at commit 3f4fa16 (`make size DESIGN=NAME`). The table gives the
chosen design and its worst predicted figures over the six corners that the core predicts.
The comparator's share is 4.5 ns for all three, so phi2 lasts 85.5 ns, 35.5 ns and 235.5 ns.
stage_slow needs 80 dB of loop gain, the 74 dB of its accuracy and the 6 dB margin, which the
floor lengths reach only to 75.2 dB. The search of section 4.1 lengthened both cascodes from
1.0 um to 1.5 um, which gives 80.26 dB.

.. list-table::
   :header-rows: 1

   * - converter
     - gm/Id
     - current a side
     - C1 + C2 units
     - unit side
     - loop gain (need + 6 dB)
     - settling (aim)
     - noise (aim)
   * - stage1
     - 15
     - 100 uA
     - 16 + 15
     - 5.80 um
     - 74.38 dB (72.02 dB)
     - 63.20 ns (64 ns)
     - 113.8 uV (114.0 uV)
   * - stage_fast
     - 13
     - 180 uA
     - 14 + 13
     - 5.10 um
     - 72.47 dB (66.00 dB)
     - 23.96 ns (24 ns)
     - 141.6 uV (142.5 uV)
   * - stage_slow
     - 18
     - 85 uA
     - 23 + 22
     - 7.25 um
     - 80.26 dB (79.98 dB)
     - 156.85 ns (160 ns)
     - 75.9 uV (76.0 uV)

`make signoff DESIGN=NAME` ran once for each of stage_fast and stage_slow at commit 3f4fa16,
in a clean clone on 2 cores, and CI signed off stage1 at the same commit. Every item that the
two other converters can have so far passed. DRC, LVS and extraction of fc_ota and cap_array
are clean, their rebuilt views equal the committed ones, and every design row of the OTA, the
array and the comparator is met but stage_fast's OTA supply row. Both runs ended in SIGNOFF
FAIL, since signoff reads only signoff/pending, whose rows the lock holds to stage1's. Each
converter's open items are in signoff/NAME.pending.

The stage benches of both converters stopped on the settled-start rule, which wants the
output common mode within 1 mV of VCM after the warm-up. stage_fast held it at tt and ss_wcs
(-0.74 mV at the worst) and missed it at ff_bcs with -1.48 mV. stage_slow missed it at all
three corners with +1.22 mV to +1.55 mV, after its common mode had settled to within 0.1 uV a
cycle. stage1 holds it at +0.30 mV at tt in the CI run at 3f4fa16. A study run outside sign-off, with that one limit
raised to 5 mV in a copy of the bench (`signoff sim --schematic`), gave the rest of the stage
figures. The table gives the worst of the three CI corners on the schematic against each
converter's limit, with the core's prediction at the same corners.

.. list-table::
   :header-rows: 1

   * - converter
     - loop gain, predicted, limit
     - settling, predicted, limit
     - supply, predicted, limit
     - common mode after warm-up
   * - stage1 (CI)
     - 77.56 dB, 77.58 dB, 66 dB
     - 48.51 ns, 58.13 ns, 80 ns
     - 0.535 mA, 0.512 mA, 2.5 mA
     - within 1 mV
   * - stage_fast (sign-off, tt and ss_wcs)
     - 76.56 dB, 76.11 dB, 60 dB
     - 15.42 ns, 21.24 ns, 30 ns
     - 0.863 mA, 0.832 mA, 2.5 mA
     - -0.74 mV
   * - stage_fast (study, ff_bcs)
     - 76.40 dB, 76.11 dB, 60 dB
     - 12.68 ns, 21.24 ns, 30 ns
     - 0.867 mA, 0.832 mA, 2.5 mA
     - -1.49 mV, missed
   * - stage_slow (study)
     - 82.29 dB, 82.76 dB, 74 dB
     - 127.40 ns, 148.76 ns, 200 ns
     - 0.474 mA, 0.452 mA, 2.5 mA
     - +1.55 mV, missed

stage1's sign-off figures in CI at 3f4fa16 equal those of the last run before this repair, at
12c7c71, to every printed digit but three. The loop gain moved by 0.0003 dB, the supply current
by 1 nA, and the settling time fell from 49.63 ns to 48.51 ns at ss_wcs. Its netlists and its
bench decks are the same apart from the clock, in which phi2 now rises 5.5 ns earlier, so the
OTA drifts open-loop for a shorter time before the step. The same clock moved stage1's output
common mode after the warm-up from -0.22 mV to +0.30 mV at tt, which signoff does not print. At
ss_hot_low it stays at -0.21 mV on the study netlist of section 7, and the commands of `make
settle-mismatch`, run with 6 jobs at commit 3d93514, passed all 40 samples there, the common
mode within -0.81 mV to +0.57 mV and the settling time at most 58.07 ns (sample 36), where the
run at fe6621f gave -0.82 mV to +0.42 mV and 58.55 ns. The loop gain lies within 0.5 dB of the
prediction for all three converters. The core predicts the settling time 17 % to 38 % long, as
section 7 found for stage1, since its edge voltage stays beyond the stage's. stage_fast's OTA
draws 0.794 mA against the 0.6 mA row, which keeps stage1's quarter of the stage's 2.5 mA, and
stays within the stage row. The common-mode miss is a property of the CMFB as sized for stage1.
It stays open on both converters' lists.

Each term of the offset was found by one run a term at tt, with one element of sc_cmfb
replaced by an ideal one (an ngspice switch of the same resistance, or an ideal buffer of
HOLD) in a copy of the settle deck at commit 36fba17, the common mode read at the last
warm-up cycle. The terms do not add exactly, since the loop is not linear in them. The table
gives them in mV of output common mode.

.. list-table::
   :header-rows: 1

   * - term
     - stage1
     - stage_fast
     - stage_slow
   * - refresh gate opening on phi1e
     - +5.86
     - +11.1
     - +3.61
   * - refresh gate opening on phi2
     - -6.06
     - -11.9
     - -2.97
   * - net of the two refresh gates
     - -0.20
     - -0.82
     - +0.64
   * - hold gate's charge on HOLD
     - +0.71
     - +0.58
     - +0.82
   * - phi2 too short for the common mode to settle
     - -0.27
     - -0.35
     - -0.37
   * - follower tail of 32 uA against 128 uA
     - -1.23
     - -1.59
     - +0.50
   * - measured
     - +0.30
     - -0.68
     - +1.41

Each refresh gate carries W L Cox (VDD - Vc - Vth), 5.9 fC, 7.1 fC and 4.7 fC, and puts 0.6 of
half of it on Cr. The two gates are equal and sit at the same voltage, so their net is the
difference of how each charge splits, which changes sign between the converters and which
no model of the core predicts. The gates grow with the doublet rule, widest in stage_fast,
and Cr grows with Vref. The follower's time constant is fixed, so its error grows as phi1e
shortens. The kit's cap_cmim is linear and adds nothing.

One fix was tried in a clone at 36fba17. Dummies of half the hold gate on HOLD, clocked on
the complements of phi2, took the hold term to within 0.11 mV. A follower tail raised by the
square of phi1e's shortening against stage1's 98 ns, 133 uA for stage_fast, took the
follower term down. The three converters then held the rule at the three CI corners, with
-0.41 mV to +0.66 mV. stage1's settle, loop and supply figures moved by at most 0.03 ns,
0.001 dB and 0.01 uA, but its common mode moved from -0.21 mV to -0.72 mV at ff_hot_low and
from -0.15 mV to -0.54 mV at ss_hot_low, the corner of the mismatch study, and the tail rule
is fitted to stage_fast alone. The fix is not taken. stage_fast at ss_cold missed the rule
before it (1.42 V below VCM) and did not start after it, which nothing here explains.

10 Constants that stay fixed
============================

Every figure that a converter sets comes from its specification or from design.json: the
counts from the gain, the settling aim from the settling time, the clock's phases from the
half period and the comparator's predicted decision, Cs from the noise budget, the loop-gain
need from the accuracy, the swing and the switches' node range from the full scale, the
headroom from the supplies, and the lengths from the loop-gain need (section 4.1). The
constants below stay fixed, each for the reason given.

.. list-table::
   :header-rows: 1

   * - constant
     - value
     - why it does not depend on the converter
   * - ota.IBIAS_A
     - 10 uA
     - the current into fc_ota's IBIAS pin, the interface of the bias cell. Every bias copy is a ratio of it
   * - ota.SIDE_STEP_A
     - 5 uA
     - half of IBIAS, so that the bias ratios stay whole half-steps. A share of the current, not a converter figure
   * - ota.REFERENCE_RATIO
     - 3
     - the VBN diode's current over IBIAS, a ratio inside the bias network
   * - ota.NOISE_FACTOR
     - 2.0
     - splits the OTA's white noise between the pair and its loads. The budget itself sets Cs and the current
   * - ota.SOURCE_MARGIN_V, ota.CASCODE_VDSAT_V, ota.CASCODE_MARGIN_V
     - 0.13 V, 0.20 V, 0.30 V
     - saturation margins of the kit's hv devices at the hot corners. The converter's supply and swing enter through the room and the headroom checks
   * - ota.TAIL_GM_ID
     - 7 /V
     - strong inversion for the tail mirror's accuracy, a device choice
   * - ota.ROUNDING_V
     - 5 mV
     - the Vdsat that the finger grid's rounding moves
   * - ota.FINGER_MAX_UM, FINGER_STEP_UM, GRID_UM, LEAST_FINGER_UM
     - 10 um, 0.05 um, 5 nm, 0.30 um
     - the layout generator's finger limit and the kit's grid and least width
   * - ota.ROLES lengths
     - 0.6 to 3.0 um
     - the floor only. A converter whose loop-gain need they miss gets longer devices
   * - ota.ROLES least gm/gds
     - 30 to 100
     - each device's own quality at its length. The loop gain is checked against the need
   * - ota.VCP_DIODE_L, VCN_DIODE_L
     - 2.0 um, 3.0 um
     - diodes at IBIAS, which is fixed
   * - ota.BISECTION, WIDTH_RANGE_UM
     - 40, 0.5 to 2000 um
     - resolution and span of the width search, far beyond any device drawn
   * - ota.LENGTH_ROLES
     - cascodes, sinks, sources, input
     - the devices whose output resistance sets A0 in the folded cascode
   * - ota.TRIM_PASSES, TRIM_CMFB_GAIN, TRIM_TOLERANCE_V
     - 3, 100, 0.5 mV
     - the trim bench and its convergence. The tolerance is a share of the 1 mV settled-start rule
   * - ota.TRIM_SINK_LEAST_A, TRIM_SINK_MOST, TRIM_RAIL_MARGIN_V
     - 0 A, 1.0, 0 V
     - physical limits given against the converter's own side current and supply
   * - stage.NOISE_AIM, WIRING_SHARE, PLATE_SHARE
     - 0.95, 0.02, 0.10
     - shares of the budget and of Cs, so they scale with the converter
   * - stage.GM_ID_INPUT
     - 10 to 18 /V
     - the moderate inversion of the tables in which the input pair is chosen
   * - stage.PM_LEAST_DEG
     - 65 deg
     - the one-pole loop's stability margin before extraction, a property of the loop's shape
   * - stage.CURRENT_STEPS
     - 4
     - steps of the drawn unit's rounding, which a 0.05 um side moves by a share of the current
   * - stage.A0_MARGIN_DB
     - 6 dB
     - covers the A0 prediction against simulation (up to 2.7 dB short at the hot corners, section 7), a property of the model. The need it adds to follows the accuracy
   * - stage.START_AMP_SHARE, START_INPUT_SHARE
     - 0.25, 0.10
     - shape only the first iterate, which the fixed point does not depend on
   * - stage.NOISE_CORNER, SETTLING_CORNERS
     - ff_hot_low. Ss_wcs and ss_hot_low
     - the kit's corners where noise and settling are worst. Every figure is predicted at all six
   * - clock.GAP_S
     - 5 ns
     - non-overlap of the clock generator, a property of that circuit and not of the stage
   * - clock.EARLY_S
     - 2 ns
     - lead of phi1e over phi1, which only has to clear the summing switch's turn-off
   * - clock.EDGE_S
     - 0.2 ns
     - edge of every phase as the clock generator drives it
   * - settling.AIM
     - 80 %
     - the core's settling margin against the extracted stage (architecture, section 3)
   * - settling.TRACE_POINTS, SEARCH_LIMIT, SEARCH_TOLERANCE
     - 2001, 60, 1e-6
     - resolution and step limits of the computed waveforms and the current search
   * - comparator.AVT_V_UM, ABETA_UM, DL_UM
     - kit values
     - mismatch coefficients of the kit's hv devices
   * - comparator.SIGMAS, ROW_SHARE, AIM_SHARE, PAIR_SHARE
     - 3, 0.5, 0.5, 0.6
     - shares of the offset row, which itself follows the gain and Vref
   * - comparator.PREAMP_GAIN
     - 3
     - a floor under the latch gains of 4.1 and 15 measured on the cell at the fixed lengths
       and common mode
   * - comparator.INPUT_L_UM, LATCH_L_UM, LEAST_L_UM
     - 2.0, 1.0 um, kit least
     - lengths against the kit's 3 nm length spread, and the kit's least lengths
   * - comparator.UNIT_N_UM, RESET_UM, SR_N_UM, FANOUT
     - 1.0, 1.0, 2.0 um, 3
     - logic gates of the least useful size and the taper of the drive chain
   * - comparator.SWITCH_GATE_UM
     - 40 um
     - stand-in select load for the share. The drawn cell takes the stage's reference switches
       and must fit the share with its margin, or the run stops
   * - comparator.EDGE_AIM_S, EDGE_SWING, EDGE_CURRENT, SELF_LOAD
     - 0.5 ns, 80 %, 0.5, 2
     - select edge at half the 1 ns edge row, and the definitions of the edge model
   * - comparator.SLOW_CORNER
     - ss_hot_low
     - slowest corner of the kit's set for the logic and the latch
   * - comparator.OVERDRIVE_V
     - 1 mV
     - the comparator bench's overdrive, which the prediction must match
   * - comparator.DECISION_MARGIN, SHARE_GRID_S
     - 2, 0.5 ns
     - the falling decision of the cell took up to 1.8 times the predicted path to D, and the
       grid keeps the clock edges on whole half nanoseconds
   * - switch.NMOS_W_UM, NMOS_L_UM, PMOS_W_UM, PMOS_L_UM
     - 2.0/0.45, 5.0/0.40 um
     - the unit gate. Each role takes a whole number of units for its own limit
   * - switch.COX_F_UM2
     - 4.65 fF/um2
     - gate oxide of the kit's hv devices
   * - switch.RANGE_MARGIN_V, STEP_V, PROBE_V, PROBE_HZ
     - 50 mV, 50 mV, 10 mV, 1 MHz
     - margin and resolution of the resistance sweep, and the probe of the capacitance
   * - switch.LOOP_SHARE, MEMORY_SHARE, INJECTION_SHARE
     - 5 %, 10 %, 10 %
     - shares of the loop time constant, the memory row and the gain-window room, each of
       which follows the converter
   * - switch.UNITS_LIMIT
     - 64
     - largest count of units in one switch
   * - switch injection threshold default
     - 0.75 V
     - threshold of the kit's hv devices for the channel charge
   * - cmfb.SENSE_SHARE, SETTLE_SHARE, DOUBLET_SHARE
     - 0.05, 0.50, 0.20
     - shares of Cs, of phi2 and of the closed-loop time constant, so they scale with the converter
   * - cmfb.REFRESH_SIGMA_V, END_ERROR_V, START_BOUND_V
     - 0.25 mV, 0.1 mV, 0.5 V
     - the output common mode against VCM, which the 1 mV settled-start rule holds for every converter
   * - cmfb.WARMUP_LIMIT, HOLD_DELAY, FOLLOWER_ROOT
     - 64, 1, 0.5
     - the warm-up count's bound and the follower's ringing, properties of the CMFB loop
   * - cmfb.SWITCH_NMOS_W, SWITCH_PMOS_W
     - 0.5 um, 1.0 um
     - least gates, which the doublet rule widens for each converter
   * - cmfb.AMP_TAIL_A, PAIR_W_UM, PAIR_L_UM, PAIR_FINGER_UM, LOAD_L_UM
     - 32 uA, 240/10 um, 20 um, 20 um
     - the follower copies one node at the common mode, whose offset and pole do not follow the converter
   * - feedback.COUNT_LIMIT, SHORTFALL_SHARE
     - 64, 0.125
     - the largest unit count tried and a share of the room below the target gain
   * - feedback.ITERATION_LIMIT, ITERATION_TOLERANCE
     - 30, 1e-4
     - limits of the fixed-point iteration
   * - noise.UNIT_STEP, UNIT_LEAST
     - 0.05 um, 2.0 um
     - the unit capacitor's grid and the least side whose matching the kit states
   * - views.signoff SUPPLY_MA, OTA_SUPPLY_MA
     - 2.5 mA, 0.6 mA
     - the specification gives no supply limit, so every converter keeps stage1's row and the OTA a quarter of it
   * - views.signoff SWING_DROP_DB, PHASE_MARGIN_DEG, CMFB_OFFSET_MV, RATIO_ERROR_PCT
     - 3 dB, 60 deg, 10 mV, 0.1 %
     - stage1's design rows for the OTA and the array, properties of the cells and not of the converter
   * - views.signoff PARASITIC_SHARE, AREA_FACTOR
     - 0.075, 4
     - the parasitic rows as a share of Cs, about 5 % of the feedback factor, and the array's area against its capacitors
   * - views.signoff GAIN_SPREAD, AREA_UM2, PSRR_DB, CMRR_DB, SAMPLES
     - 0.001, 60000 um2, 60 dB, 60 dB, 40
     - stage1's stretch rows and sample count, which the specification does not tie to the converter

The benches take the full scale, Vref, the settling band, the steps, the levels, the clock and
the node-set hints from design.json. Their remaining constants are bench settings, given in
the table below with the reason each stays fixed.

.. list-table::
   :header-rows: 1

   * - constant
     - value
     - why it does not depend on the converter
   * - stage.INPUT_LEAD_NS, READ_LEAD_NS
     - 2.5 ns, 0.5 ns
     - the input moves after phi2 falls and the residue is read ahead of that edge. The
       programme fails a clock that leaves no room for them
   * - stage.PRINT_NS, MAX_STEP_NS
     - 0.1 ns, 0.5 ns
     - resolution of the solver and of the written waveform
   * - stage.COMMON_LIMIT_V
     - 1 mV
     - the output common mode against VCM, not the differential signal
   * - stage.REPEAT_SHARE
     - 0.2
     - the warm-up residues' agreement as a share of the band
   * - settle.HOLD_NS, FINAL_NS, SETTLED_NS
     - 1000 ns, 10 ns, 200 ns
     - bench time far beyond the longest settling time in specs/. A step that has not settled fails
   * - settle.STEP_ERROR, step.STEP_ERROR, step.SLEW_SPAN
     - 1 %, 1 %, 0.3 to 0.7
     - shares of the full scale or of the step
   * - loop.HOLD_NS, FINAL_NS, AC_HZ
     - 1000 ns, 10 ns, 100 Hz
     - bench time, and a frequency far below the OTA's pole that the 3 dB agreement with the transient checks
   * - loop.AGREEMENT_DB, SATURATION_MARGIN_V, HOLD_MISS_V, HOLD_CURRENT_A
     - 3 dB, 50 mV, 5 mV, 1 fA
     - agreement and device margins of the method
   * - step.EDGE_NS, HOLD_NS, RISE_PS, FINAL_NS, SETTLED_NS, START_NS
     - 50 ns, 1000 ns, 10 ps, 10 ns, 200 ns, 20 ns
     - bench time
   * - step.TAU_LEVELS_V
     - 20 mV, 2 mV
     - bounds of the tail fit, above every band in specs/. The time constant does not depend on the step
   * - ota.CMFB_GAIN, POINTS_PER_DECADE, STOP_HZ, BETA_HZ, DIODE_GUESS_V
     - 20, 40, 10 GHz, 1 MHz, 1.0 V
     - bench settings and a starting guess of the bias diodes
   * - ota.SWING_TOLERANCE_V, BETA_AGREEMENT, DECK_AGREEMENT
     - 5 mV, 2 %, 1e-3
     - agreement checks of the bench
   * - comparator.EDGE_NS, PRESET_RISE_NS, RESET_NS, WINDOW_NS, RISE_NS, READ_LEAD_NS, READ_TAIL_NS, SELECT_LEAD_NS, WAVE_TAIL_NS
     - 100 ns and shorter
     - the bench's own time axis, placed about the clock's phases
   * - comparator.STEPS, OVERDRIVE_V, DECIDED, PRINTED, AGREE_V
     - 10, 1 mV, 0.1, 1e-5, 1e-9 V
     - the bisection and the decision time's own definition, and logic and print tolerances
   * - cap.FREQUENCY_HZ, RECIPROCITY_REL, RECIPROCITY_FF
     - 1 MHz, 1 %, 0.01 fF
     - the capacitance probe and its reciprocity check. The ratio comes from the unit counts
   * - second.STEP_V, STRESS_LOAD_PF, REPLICA_HOLD_PF
     - 10 mV, 0.2 pF, 1e4 pF
     - a small-signal step, a stress load and an AC ground of the second-figure checks
