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

The core reads the kit twice. The lookup tables of sg13_hv_nmos and sg13_hv_pmos come from one
ngspice DC sweep a corner (L, VGS, VDS and VSB, devices 10 um wide with one finger), cached
under build/tables/ by a hash of the kit's model files. The cap_cmim densities come from
cornerCAP.lib and capacitors_mod.lib, 1.5 fF/um2 and 40 aF/um at typical, with the area part
scaled by 0.9 at bcs and 1.1 at wcs.

The chain below runs in this order. Cin depends on the input pair, the pair on the current,
the current on the load and the feedback factor, and both of those on Cs and Cin, so steps 3
to 6 repeat as a fixed-point iteration until every iterate moves less than 1e-4. After 30
iterations the run fails with the last two iterates.

1. Unit counts from the target gain.
2. Settling allocation in the half period.
3. Cs from the noise budget at 85 C with bcs capacitors.
4. Feedback factor and effective load.
5. Side current from the settling budget at the slow corners.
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

Of the 100 ns half period the comparator takes 10 ns and the two non-overlap gaps 5 ns each,
which leaves 80 ns, equal to the specified settling time. The design aims at 80 % of it,
64 ns, at ss_wcs and at ss_hot_low, the slowest corner of the full set. Each side slews at
I_side / C_Leff until its error falls to Vsr = 1 / (beta gm/Id) and then settles linearly to
0.5 mV, half of 0.05 % of the 2.0 V full scale.

    t = (C_Leff / I_side) (V_step - Vsr + Vsr ln(Vsr / eps))

V_step is 1.0 V a side. At a fixed gm/Id the time falls as 1/I_side, so the current follows
in closed form.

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
rounded up to 0.05 um.

3.4 Feedback factor and load
----------------------------

beta = C1 / (C1 + C2 + Cin + Cpar) at each corner, with Cin from the tables (gate capacitance
with overlaps) and Cpar the 2 % wiring allowance. The effective load of a side is the next
stage's Cs, C1 (1 - beta), an allowance of 10 % of Cs for the CMFB capacitors and the drain
capacitance of the two cascodes. design.json gives the load at tt as fc_ota.load_pf, which
the ota and step benches use.

4 fc_ota
========

The input gm/Id is chosen from 10 to 18 (1/V). For each value the iteration of section 1
gives a current, and the value with the least rounded current wins, the smaller gm/Id on a
tie. A value is refused when its predicted loop gain at any corner falls below 66 dB plus
6 dB or its predicted phase margin below 65 degrees. The side current is rounded up to 5 uA.

Each device group is sized at tt by the rule below and checked at the hot corners at 3.0 V,
where the headroom is least. The outputs swing 0.5 V a side about a common mode of half the
lowest supply, 1.5 V.

.. list-table::
   :header-rows: 1

   * - group
     - length (um)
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
CMFB offsets are centred within 0.5 mV. In the design of section 5 two passes left -4.50 mV
hot and +4.32 mV cold on the schematic.

5 Switches, CMFB and bias
=========================

5.1 Clock
---------

One period of 200 ns holds phi1 from 0 to 100 ns, with phi1e falling 2 ns ahead of it, and
phi2 from 115 to 195 ns. The 15 ns between phi1 and phi2 hold the comparator's 10 ns and the
first 5 ns gap, and phi2 ends one gap before the next phi1. Every edge takes 0.2 ns.
design.json gives the times as clock, and every stage bench draws its phases from them.

5.2 Switches
------------

Every switch is a whole number of one unit transmission gate, sg13_hv_nmos 2.0/0.45 um in
parallel with sg13_hv_pmos 5.0/0.40 um. The core simulates the unit's on-resistance at each
of its six corners over node voltages of 0.95 V to 2.05 V with the gates at the corner's
supply, one ngspice run a corner on the batch runner, and sizes every role at the worst
figure. That is 2.40 kOhm at ss_hot_low. Each role has its own limit.

.. list-table::
   :header-rows: 1

   * - role
     - limit on the resistance
     - stage1 limit
     - units
   * - feedback (C1 to the output, phi2)
     - 5 % of the closed-loop time constant over C1, at the slowest corner
     - 303 Ohm
     - 8
   * - reference (C2 to VREFP or VREFN, phi2 and the digit)
     - 5 % of the closed-loop time constant over C2
     - 323 Ohm
     - 8
   * - sample (input to C1 or C2, phi1)
     - half the tracking time constant over C1, for 98 ns to 5e-5 of the previous sample
     - 5.30 kOhm
     - 1
   * - summing (summing node to VCM, phi1e)
     - half the tracking time constant over C1 + C2
     - 2.73 kOhm
     - 1

The tracking limit takes a tenth of the design_sampling_memory row (0.05 % FS) for the
previous sample, which leaves 9.9 ns for the tracking time constant. Only the summing
switch's channel charge stays on the sampled capacitors, because it opens first. Its charge
depends on VCM and not on the input, so it moves the offset and not the gain. The core still
bounds it as if it all were signal-dependent. The NMOS and PMOS channels of one unit at 3.6 V
net 0.66 fC, which is 0.036 % of Vref on Cs plus its parasitic, against 1.94 % of room between
the counted gain and the nearer window edge. The check fails above a tenth of that room.

5.3 CMFB capacitors
-------------------

sc_cmfb has a sense capacitor from each output to the control node and a refresh capacitor a
side, charged to VCMFB - VCM on phi1 and laid across the sense capacitor on phi2. Together
they take the 10 % of Cs a side that the effective load allows for them, split in two equal
cap_cmim units of 7.4 um, 83.3 fF each. Each phi2 shares the stored error with the refresh
capacitor, so the error falls by Cs / (Cc + Cs), a half, each cycle, once the follower of
section 5.4 holds the control node. The warm-up count of the stage benches is the count that
takes a start error of 0.5 V below 0.1 mV, 13 cycles, and one more for the follower, 14.

The start bound covers the corners and the mismatch samples. The benches start the control
node at the typical VBN, and at ff_hot_low the extracted fc_ota needs 82 mV less. The
follower's gate on the control node in phi1 turns that into an output common-mode error of
0.41 V at the first phi2. At ss_hot_low the nominal run and mismatch sample 2 started 114 mV
and 119 mV off (settle bench on the stage with the extracted fc_ota and cap_array).

The CMFB gates are 0.5/0.45 um NMOS and 1.0/0.40 um PMOS, four and five times narrower than
the unit. Their resistance, 12.0 kOhm scaled from the unit's worst, charges 83 fF in 1.0 ns,
and the core fails it above half of phi2 over the 9.2 time constants of a 1e-4 error. The
control-side gates of the refresh capacitors open first at both ends of the refresh, on
phi1e ahead of the VCM side and on phi2 ahead of the output side, which stays on until phi1.
With all four phi1 gates on phi1 and unit-sized, the channel charge of the VCM side reached
the stored voltage and the output common mode settled 8.3 mV below VCM at tt. With the output
side on phi2, its channel charge followed the residue and put the common mode 2.8 mV above
VCM at a zero residue at tt, against 0.44 mV with it on until phi1.

5.4 CMFB follower
-----------------

A switched-capacitor CMFB holds the output common mode at VCM plus the difference between
the control voltage that balances the sinks and the voltage its refresh capacitors are
charged to. A fixed reference leaves that difference in the output. A replica of one half of
fc_ota left 2.3 to 3.9 mV with the extracted fc_ota and 33 mV in one mismatch sample. The
refresh capacitors are therefore charged to the control node itself. A follower copies it
into VCMFB while phi1 connects the follower's input, so each phi2 moves charge until the
output common mode reaches VCM. The error left is the follower's offset, the control node's
change between phi1 and phi2, and the gates' channel charge.

The follower is a five-transistor PMOS amplifier in unity gain. Its input pair is 240/10 um,
twelve fingers, so that its offset stays a fraction of the 1 mV settled-start rule. Its NMOS
mirror is 40 um long and as wide as the sinks' current density asks at 4 uA a side, 25 um, so
that its balanced output sits near the control voltage. Its tail copies the VBP mirror of
fc_ota, 4.25/1.0 um for 8 uA, from the bias cell's copy of that mirror. Over 24 seeded
samples at tt the follower alone gave an offset with a sigma of 0.26 mV, against 0.36 mV
with a 120/10 um pair (standalone operating points, one ngspice run a sample). Pelgrom's
coefficient of the kit gives 0.13 mV for the pair alone, so the kit's other mismatch terms
dominate. The follower and the copy draw 18 uA.

6 The sized stage
==================

For specs/stage1.yaml the core chooses an input gm/Id of 16, with 70 uA a side, a 140 uA tail
and 140 uA sources, and a unit of 5.9 um. The iteration takes 20 steps. Inputs of 11 to 15
need 75 to 90 uA a side, and 10 is refused for its loop gain. The table below gives the
predicted figures of build/stage1/design.json at commit 659a7b0 (`make size`), the same as
those of commit 2ef5325, whose cells the extracted runs below measured. The
settling time is that of section 3.2, and the noise is the total of section 3.3 with Cs at
each corner's capacitance.

.. list-table::
   :header-rows: 1

   * - corner
     - A0 (dB)
     - A0 beta (dB)
     - beta
     - load (pF)
     - settling (ns)
     - sampled (uV)
     - amplify (uV)
     - total (uV)
   * - tt
     - 84.93
     - 78.27
     - 0.4643
     - 2.356
     - 54.5
     - 74.8
     - 63.5
     - 98.1
   * - ss_wcs
     - 84.67
     - 78.08
     - 0.4686
     - 2.577
     - 59.8
     - 71.0
     - 61.3
     - 93.8
   * - ff_bcs
     - 85.18
     - 78.42
     - 0.4591
     - 2.135
     - 49.3
     - 79.2
     - 66.2
     - 103.2
   * - ss_hot_low
     - 81.63
     - 75.06
     - 0.4692
     - 2.578
     - 63.6
     - 77.5
     - 68.0
     - 103.1
   * - ff_hot_low
     - 82.40
     - 75.65
     - 0.4598
     - 2.136
     - 52.3
     - 86.4
     - 73.3
     - 113.3
   * - ss_cold
     - 86.71
     - 80.10
     - 0.4674
     - 2.577
     - 56.4
     - 62.7
     - 53.4
     - 82.3

The hand-sized fc_ota that the core replaced carried 90 uA a side with an input gm/Id near
13.7. The core's choice spends less current and a wider pair, and its Cs is about 11 % larger
than the hand-sized array's 31 units of 5.6 um.

7 Predicted against simulated
=============================

tests/test_sizing_stage.py runs the ota bench on the committed schematics of fc_ota and
cap_array at tt and ss_wcs and holds the prediction of design.json to it, A0 within 3 dB and
the unity-gain frequency, the supply current and the input capacitance within 20 %. The
bench loads each output with fc_ota.load_pf at every corner, so the predicted unity-gain
frequency is taken at that load. The table below gives the figures that
`pytest -s tests/test_sizing_stage.py -k predicted` printed at commit 659a7b0, predicted first.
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
     - 84.93 / 85.04
     - 75.6 / 72.5
     - 0.350 / 0.359
     - 150.9 / 156.9
     - 83.2 / 82.9
     - 63.5 / 66.3
   * - ss_wcs
     - 84.67 / 85.04
     - 74.2 / 70.8
     - 0.350 / 0.358
     - 147.3 / 152.8
     - 83.9 / 83.0
     - 61.3 / 66.4

The extracted run of the full corner set (`signoff run signoff/residue_stage.toml -D
corners=full` at commit 2ef5325) gives the same picture at the other corners. The prediction
of A0 falls 1.9 dB to 2.7 dB short at the two hot corners (81.63 dB against 84.28 dB at
ss_hot_low), the unity-gain frequency stays within 7 % and the supply current within 3 %.
The predicted input noise density at 1 MHz lies 6 % to 8 % above the measured one.

The settling prediction is the one-pole formula of section 3.2. The closed-loop step of fc_ota
in the extracted array (`signoff sim signoff/residue_stage.toml step -D corners=full` at commit
2ef5325) settles in 67.3 ns at ss_hot_low and 64.1 ns at ss_wcs, against the 63.6 ns and
59.8 ns predicted, so the formula reads 6 % to 7 % short there. Its slew rate is 55.5 V/us
differential at ss_hot_low and 55.6 V/us at tt, against I_side / C_Leff of both sides,
54.3 V/us and 59.4 V/us predicted. The step bench's own load
leaves out the OTA input capacitance (doc/cells.rst, section 7), and neither holds the
switches of the stage, which take what remains of the 80 ns.

8 Limits of the method
======================

The tables hold devices 10 um wide with one finger. Narrow devices and multi-finger drains
differ from them, which the simulated trim covers for the VBN mirror and nothing covers
elsewhere. The output and folding-node capacitances use the one-finger drain junction, which
overstates a shared multi-finger drain. The phase margin is a one-pole loop with the folding
node as second pole, and leaves out the right-half-plane zero of the C1 feedthrough.

The settling aim of 80 % and the noise aim of 95 % are the margins that the formulas get
against the extracted cells. The noise aim has not been checked against a stage noise
bench, which is not built yet. The 6 % to 7 % by which the step bench exceeds the settling
formula is inside the 20 % settling margin.
