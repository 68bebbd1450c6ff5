.. ----------------------------------------------------------------------
.. cells.rst  fc_ota and cap_array, design and measured figures
.. ----------------------------------------------------------------------

=====================
fc_ota and cap_array
=====================

1 fc_ota
========

fc_ota is the fully differential folded-cascode OTA of the residue stage. An NMOS input pair
with a 180 uA tail folds into PMOS sources of 180 uA each, so that each side carries 90 uA
through its PMOS and NMOS cascodes. The NMOS sinks are split in two equal halves. One half is
biased by VBN and the other by the CMFB input, so at balance the CMFB node sits at VBN, which
the cell exports as the reference of the switched-capacitor CMFB. All bias voltages come from
the 10 uA reference current into IBIAS, through NMOS and PMOS mirrors and two diode-connected
cascode bias devices. Input and output common mode are both 1.5 V, which keeps both cascode
pairs saturated at a 1.0 V differential output swing down to a 3.0 V supply.

At 3.0 V with the outputs at 1.0 V and 2.0 V each side has 1.0 V for a current source and its
cascode. The PMOS sources and NMOS sinks keep the Vdsat their noise asks for, about 0.32 V and
0.36 V at 85 C, and VCP and VCN leave them 0.12 V to 0.15 V above it. The cascodes, whose noise
hardly counts, are wide enough for a Vdsat of 0.17 V to 0.22 V and take the remaining 0.51 V
to 0.54 V, so that at the swing end they still stand over 0.3 V above their Vdsat.

The mirrors do not run at equal drain voltages. MB1 sits 1.3 V to 1.7 V above MB0 and the
tail, and the sinks about 0.5 V below their VBN diode. The NMOS mirrors of IBIAS are therefore
2 um long and the sinks and their diode 3 um, which keeps each error to a few per cent, and
MB3 is 0.75 % under three times MB2 for what remains at 27 C. The CMFB half then sits within
4.3 mV of VBN at every corner. The rest moves with temperature and with the supply, about
7 mV/V through MB1. A cascode on MB1 would remove the supply part.

The first-cut sizes below are read by the template and the layout generator from
src/arcsize/data/first_cut.yaml. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - W
     - L
     - fingers
   * - input pair
     - M1, M2
     - 64
     - 0.6
     - 8
   * - tail
     - M0
     - 108
     - 2.0
     - 12
   * - PMOS sources
     - MP1, MP2
     - 72
     - 1.0
     - 12
   * - PMOS cascodes
     - MPC1, MPC2
     - 128
     - 1.0
     - 8
   * - NMOS cascodes
     - MNC1, MNC2
     - 144
     - 1.0
     - 12
   * - sinks, VBN and CMFB halves
     - MN1, MN2, MN1C, MN2C
     - 18
     - 3.0
     - 2
   * - IBIAS diode and its bias mirrors
     - MB0, MB1, MB5
     - 6
     - 2.0
     - 1
   * - PMOS source diode, VCN source
     - MB2, MB7
     - 4
     - 1.0
     - 1
   * - VBN mirror
     - MB3
     - 11.91
     - 1.0
     - 3
   * - VBN diode
     - MB4
     - 12
     - 3.0
     - 2
   * - VCP diode
     - MB6
     - 2.2
     - 2.0
     - 1
   * - VCN diode
     - MB8
     - 1.5
     - 3.0
     - 1

The layout stacks eight guard-ringed groups in one column, mirrored about its vertical axis.
The input pair is drawn as ABBA over BAAB with a dummy finger at each row end. The cell
measures 37.6 um by 139.9 um.

2 cap_array
===========

cap_array holds C1 (16 units) and C2 (15 units) of both half-circuits as cap_cmim units of
5.6 um by 5.6 um, about 47.9 fF each. Each side fills a block of its own, 11 units wide and
3 rows high, so that every row holds units of one side only. The P block lies above a middle
row of dummies and the N block, its mirror image, below it. A full ring of dummy units
surrounds the array. The pattern below is the one the generator draws (1P is C1 of the
positive side, 2N is C2 of the negative side, and dashes are dummies).

::

    -- -- -- -- -- -- -- -- -- -- -- -- --
    -- 2P 1P 2P 1P 2P 1P 2P 1P 2P 1P 1P --
    -- -- 2P 1P 2P 1P 2P 1P 2P 1P 2P -- --
    -- 1P 1P 2P 1P 2P 1P 2P 1P 2P 1P 2P --
    -- -- -- -- -- -- -- -- -- -- -- -- --
    -- 1N 1N 2N 1N 2N 1N 2N 1N 2N 1N 2N --
    -- -- 2N 1N 2N 1N 2N 1N 2N 1N 2N -- --
    -- 2N 1N 2N 1N 2N 1N 2N 1N 2N 1N 1N --
    -- -- -- -- -- -- -- -- -- -- -- -- --

Each block is point symmetric about its centre place, which holds a C2 unit, so C1 and C2
of a side share that centre exactly. The two spare places of a block are dummies at the ends
of its middle row, where they reach the ring. The block has 17 places of one chequer colour
and 14 of the other, so no chequerboard holds 16 and 15 units. Two C1 units of each side
therefore sit beside another C1 unit, at the ends of the outer rows.

The top plates of a side are joined by TopMetal1 links 1.64 um wide, one from each unit to
the unit below it (P) or above it (N). The row next to the middle row links on into a
TopMetal1 exit 2.0 um wide, which runs east in a widened gap beside the middle dummy row.
The two exits are 8.3 um apart with the dummy row between them, and no dummy metal lies
under either. Units of the outer row carry a short stub over their outer plate band, as far
as the spacing rule to the ring allows, so that they see nearly the coupling that a link
gives the other units. The two units above the middle-row dummies join their row neighbour
through a link at the row centre. Bottom plates are tapped by four Via4 cuts on one of two
Metal4 tracks 0.3 um wide, which run under the plate centre of each row, 0.8 um above and
below it. The tracks end on two Metal3 collectors east of the ring.

All seven ports leave on the east edge, which faces the OTA in the stage floorplan. SUMP and
SUMN leave on TopMetal1 at their exits, C1P and C1N on Metal4, C2P and C2N on Metal3 and
DUMMY on TopMetal1 from the ring unit of the middle row. The dummy plates are merged on
Metal5 and bridged on TopMetal1, with one TopVia1 in each bridge. The pitch is the plate
width plus the 0.6 um Metal5 space, 7.4 um, and the two exit gaps add 2.92 um each. The cell
measures 99.2 um by 71.8 um, 7,127 um2.

The links, stubs and tracks follow from extractions of variants of the array, drawn while
the generator was written and not kept in it. The tracks under the plate gaps and the uneven
TopMetal1 around the units of the outer rows set the C2/C1 error, because both couple to C1
and C2 alike rather than in proportion to their units. The table below gives the figures of
those variants at tt from `signoff extract`, with the C2/C1 error worked out from the
extracted couplings. The last row is the drawn array.

.. list-table::
   :header-rows: 1

   * - variant
     - C2/C1 error (%)
     - SUMP parasitic (fF)
   * - one TopMetal1 sheet over each block, tracks 0.5 um wide at 1.5 um off centre
     - 0.07
     - 25.2
   * - links of unit width along columns and rows, same tracks
     - 0.061
     - 22.6
   * - links of unit width along columns only, same tracks
     - 0.058
     - 21.8
   * - as above with outer-row stubs, tracks 0.3 um wide at 0.8 um off centre
     - 0.028
     - 23.5
   * - links 1.64 um wide, outer-row stubs, tracks 0.3 um wide at 0.8 um off centre
     - 0.020
     - 22.8

3 Measured figures
==================

The design rows are measured on the extracted netlists by the ota and cap benches, and the
area by signoff. The table gives the least and greatest figure over the ten corners of the
full set (the three CI corners and the seven of residue_stage.corners-full.toml), and the
corner of the worst one. The run was `signoff run signoff/residue_stage.toml -D corners=full`
at commit 3ce7fe0, which ended SIGNOFF OPEN on the stage rows of signoff/pending alone.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - worst at
   * - design_ota_dc_gain (dB)
     - 73 min
     - 80.60
     - 82.28
     - ss_hot_low
   * - design_ota_swing_gain (dB)
     - 70 min
     - 78.49
     - 81.47
     - ss_hot_low
   * - design_ota_swing_drop (dB)
     - 3 max
     - 0.82
     - 2.11
     - ss_hot_low
   * - design_ota_phase_margin (deg)
     - 60 min
     - 83.72
     - 84.09
     - ff_wcs
   * - design_ota_ugf (MHz)
     - 50 min
     - 67.66
     - 85.32
     - ss_hot_low
   * - design_ota_noise_density (nV/rtHz)
     - 12 max
     - 7.40
     - 10.04
     - ss_hot_low
   * - design_ota_amp_noise (uV rms)
     - 80 max
     - 58.00
     - 72.16
     - ss_hot_low
   * - design_ota_supply (mA)
     - 0.6 max
     - 0.433
     - 0.439
     - ff_wcs
   * - design_ota_cmfb_offset (mV)
     - 10 max
     - 0.14
     - 4.28
     - ss_cold
   * - design_cap_ratio (%)
     - 0.1 max
     - 0.0184
     - 0.0224
     - ff_hot_low
   * - design_cap_cs_side (pF)
     - 1.26 min
     - 1.362
     - 1.654
     - ff_bcs
   * - design_cap_sum_parasitic (fF)
     - 120 max
     - 22.80
     - 22.81
     - tt
   * - design_cap_plate_parasitic (fF)
     - 120 max
     - 81.38
     - 81.39
     - ss_hot_low
   * - design_cap_area (um2)
     - 8,000 max
     - 7,127
     - 7,127
     - all

Every row is met at all ten corners. The swing drop is largest at the two 3.0 V, 85 C
corners, 2.11 dB at ss_hot_low and 1.90 dB at ff_hot_low, where the sources and sinks stand
0.12 V to 0.15 V and the cascodes over 0.3 V above their Vdsat at the swing ends. The CMFB
half sits between 4.07 mV below VBN (ff_hot_low) and 4.28 mV above it (ss_cold), and the
offset row holds the absolute value. The offset moves by about 7 mV/V with the supply, and
the corner set reaches 3.0 V but not 3.6 V. `signoff sim signoff/residue_stage.toml ota -D
corners=full --at vdd=3.6` at commit 8b6e44c ran the ota bench at all ten corners with a 3.6 V
supply. The offset there reaches 5.97 mV at ss_cold, and every other design_ota row holds
with the margins of the table above (81.29 dB of DC gain, 0.94 dB of swing drop and
72.26 uV of amplify-phase noise at the worst).

The limits follow from the stage budgets. The 73 dB of DC gain gives 66 dB of loop gain at a
feedback factor of 0.47. The 50 MHz unity-gain frequency keeps linear settling inside the
settling budget that slewing leaves at ss_wcs. The amplify-phase share of 80 uV leaves room
for about 87 uV of sampled kT/C noise at 85 C with bcs capacitors within the 120 uV of the
specification, and 12 nV/rtHz is the white density that gives that share over the noise
bandwidth of a 50 MHz OTA. The supply row keeps the OTA within a quarter of the stage's
2.5 mA. The capacitor sum of 1.26 pF is the first-cut Cs of 1.40 pF at its bcs value. At its
limit of 120 fF the summing-node parasitic would take about 5 % from the feedback factor.

4 Feedback factor
=================

The ota bench measures the feedback factor C1 / (C1 + C2 + Cpar + Cin) of each side from the
extracted array and the extracted OTA at each corner, and uses the lower side in its amplify
network and its loop point. C1 and C2 are the couplings from each bottom plate to its summing
node, Cpar is the rest of the summing node's capacitance with the SUMP-SUMN coupling counted
twice, and Cin is the OTA's input capacitance at its balance point. A copy of the OTA whose
outputs are driven with the summing nodes on its inputs gives the same factor directly, and
the bench fails when the two differ by more than 2 %. The table below gives the figures of
the run of section 3.

.. list-table::
   :header-rows: 1

   * - corner
     - C1 (fF)
     - C2 (fF)
     - Cpar (fF)
     - Cin (fF)
     - beta
     - beta, driven copy
     - A0 beta (dB)
   * - tt
     - 778.2
     - 729.7
     - 22.8
     - 145.9
     - 0.4641
     - 0.4641
     - 74.90
   * - ss_wcs
     - 853.4
     - 800.3
     - 22.8
     - 142.5
     - 0.4692
     - 0.4692
     - 74.94
   * - ff_bcs
     - 702.9
     - 659.1
     - 22.8
     - 149.6
     - 0.4581
     - 0.4581
     - 74.83
   * - ss_hot_low
     - 853.6
     - 800.4
     - 22.8
     - 141.3
     - 0.4695
     - 0.4695
     - 74.03
   * - ss_cold
     - 853.3
     - 800.1
     - 22.8
     - 146.1
     - 0.4683
     - 0.4683
     - 75.69
   * - ff_hot_low
     - 703.1
     - 659.3
     - 22.8
     - 148.3
     - 0.4585
     - 0.4585
     - 73.92

The other four corners lie inside these figures. The feedback factor is 0.458 to 0.470,
against 0.40 with the first array. The input pair, widened to 64 um for noise margin, now
brings the larger share of the parasitic, about 146 fF a side against the array's 22.8 fF.
The loop gain A0 beta at zero output stays at 73.9 dB or more.

5 Second figures
================

Each kind of OTA figure that the bench reports is compared once with a second figure at tt,
27 C and 3.3 V on the schematic, in tests/test_ota_second_figures.py. The DC gain is set
against gm_in times the output resistance from the devices' operating point, body effect of
the cascodes included. The unity-gain frequency is set against gm_in / (2 pi C_out), with
C_out the load and the cascodes' drain capacitances. The phase margin is set against the
overshoot of a small closed-loop step in the amplify network, by the second-order relation,
with the next stage cut to 0.2 pF so that the loop overshoots. The table below gives the
figures of `pytest -s tests/test_ota_second_figures.py` at commit 3ce7fe0. A factor of 2 in
any figure falls far outside each tolerance.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second figure
     - tolerance
   * - DC gain (dB)
     - 81.63
     - 81.94
     - 1 dB
   * - unity-gain frequency (MHz)
     - 77.91
     - 81.44
     - 10 %
   * - phase margin at 2.3 pF (deg), a copy of the bench's method
     - 83.35
     - 83.35
     - 1 deg
   * - phase margin at 0.2 pF (deg), against 0.94 % overshoot
     - 68.11
     - 71.04
     - 8 deg

The second-order relation leaves out the right-half-plane zero that the C1 feedthrough puts
near 230 MHz, which the bench's phase margin leaves out as well. By hand it costs about
8 degrees at the loop crossing near 35 MHz. The stressed comparison agrees within 3 degrees,
and no test measures that zero on its own.

6 Closed-loop step
==================

The step bench closes fc_ota in the amplify network of cap_array and steps the differential
output by 2.0 V, from the low end to the high end of full scale. It has no row, since the
stage settling row needs the switches and the stage, so `signoff run` leaves it out with a
note and `make step` runs it with `signoff sim`. The table below repeats the review's step
at ss_hot_low (ss, wcs capacitors, 85 C, 3.0 V) and gives tt beside it. Each row is
`signoff sim signoff/residue_stage.toml step -D corners=full` at commit aa98b16, with
--schematic for the schematic rows and ARCSIZE_STEP_ARRAY=ideal for the rows with ideal
units (16 and 15 cap_cmim units of the drawn size, no wiring). The switches are ideal.

.. list-table::
   :header-rows: 1

   * - corner
     - fc_ota
     - array
     - settle to 1 mV (ns)
     - step (V)
     - slew (V/us)
     - tau (ns)
   * - tt
     - schematic
     - schematic
     - 50.00
     - 1.9996
     - 72.2
     - 3.80
   * - tt
     - extracted
     - ideal units
     - 50.44
     - 1.9976
     - 71.9
     - 3.88
   * - tt
     - extracted
     - extracted
     - 53.08
     - 1.9976
     - 69.5
     - 4.08
   * - ss_hot_low
     - schematic
     - schematic
     - 53.72
     - 1.9995
     - 72.2
     - 4.34
   * - ss_hot_low
     - extracted
     - ideal units
     - 54.20
     - 1.9977
     - 71.8
     - 4.42
   * - ss_hot_low
     - extracted
     - extracted
     - 56.98
     - 1.9977
     - 69.4
     - 4.65

The extracted array adds 2.8 ns at ss_hot_low to the step with ideal units. The review
measured 56.5 ns with ideal C1 and C2, 64.6 ns with the old summing-node parasitics and
71.3 ns with the old extracted array at the same corner, on the fc_ota of that time. Over
the ten corners the extracted step settles in 51.5 ns (ss_cold) to 57.0 ns (ss_hot_low),
which leaves 23 ns of the 80 ns for the switches, the non-overlap and the CMFB.

On the extracted fc_ota the step is 1.9973 V to 1.9978 V over the ten corners, about 2 mV
short of the schematic's. On the fc_ota of commit ed2cc5e the extraction coupled each output
to the summing inputs by about 1 fF, 0.84 fF to the input of its own feedback and 0.19 fF to
the other. By hand count that adds about 0.65 fF to C1 of each side, 0.085 % or 1.7 mV of the
step, since the plate steps follow C2/C1 of the array alone. No run has removed those
capacitors to confirm it, and the count was not repeated on the present fc_ota. The settling
time is measured to the step's own final value, so the shortfall does not enter it.

7 Bench method
==============

The ota bench runs one ngspice process a corner on the extracted fc_ota and cap_array. The
OTA's DC point is closed through 1 GH inductors from each output to the opposite input, so
that AC above 1 Hz sees the open loop, and an ideal bench amplifier closes the CMFB loop.
Gain, unity-gain frequency and phase margin come from the open-loop AC response into 2.3 pF
a side, and the gain at the swing ends from the same response with the differential output
forced to +1.0 V and -1.0 V. The loop point is where the open-loop gain falls to one over the
measured feedback factor.

An AC analysis at 1 MHz comes first. Six copies of cap_array, each with one port driven and
every other port held, give every coupling of the array. A copy of the OTA with its outputs
driven differentially at 1.5 V and its inputs on the summing nodes of a further array gives
the OTA's input capacitance and the feedback factor directly. The bench then sets the
next-stage load of the amplify copy to 2.3 pF less C1 (1 - beta).

The amplify copy puts the OTA in the flip-around network of cap_array, C1 from each output to
its summing node and C2 from the summing node to the noise source. Each summing node is held
through a noiseless 1 TOhm to its own output, so that the DC loop balances the OTA. A hold at
1.5 V left the input offset and the gate leakage open loop, and the extracted OTA railed.
The gate leakage through the holds still leaves the outputs 0.24 V apart at tt on the
extracted netlist, well inside the 1.0 V of swing that the swing rows judge.
Its output noise is integrated from 1 Hz and divided by (C1 + C2)/C1 of the extracted array.
The cap bench is the same set of six array copies on cap_array alone at 1 MHz.

The step bench holds each summing node through a noiseless 100 GOhm to its own output,
shifted by half the start level, so that the DC loop balances the OTA with the outputs at the
low end. An .ic there failed every operating-point method at ss_cold. The same AC analysis of
two array copies gives C1, C2 and each summing node's total capacitance. Each C2 plate then
steps by 1.0 V times C1/C2 of its side, and each output carries 2.3 pF less C1 (1 - beta) as
the next-stage load, where beta is C1 over the summing node's total and so leaves out the
OTA's input capacitance. The step edge comes 50 ns after the start and is held for 1 us, with
time steps of 0.5 ns at most. The final value is the mean of the last 10 ns of the hold, and
the settling time runs from the edge to the last time that the differential output lies
outside 1 mV of it. The slew rate is the mean slope from 30 % to 70 % of the step. The bench
fails when the output moves more than 1 mV in the 20 ns before the edge, when the step is
more than 1 % from 2.0 V, and when the output leaves the band within 200 ns of the end of the
hold.
