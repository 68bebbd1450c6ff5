.. ----------------------------------------------------------------------
.. cells.rst  fc_ota and cap_array, design and measured figures
.. ----------------------------------------------------------------------

=====================
fc_ota and cap_array
=====================

1 fc_ota
========

fc_ota is the fully differential folded-cascode OTA of the residue stage. An NMOS input pair
with a 200 uA tail folds into PMOS sources of 200 uA each, so that each side carries 100 uA
through its PMOS and NMOS cascodes. The NMOS sinks are split in two equal halves. One half is
biased by VBN and the other by the CMFB input, so at balance the CMFB node sits at VBN, which
the cell exports as the reference of the switched-capacitor CMFB. All bias voltages come from
the 10 uA reference current into IBIAS, through NMOS and PMOS mirrors and two diode-connected
cascode bias devices. The figures hold at 10 uA into IBIAS. The settling time rises as IBIAS
falls, and with IBIAS 20 % low a full-scale step misses 80 ns at ss, 85 C, 3.0 V with wcs
capacitors and a switched next stage as the load, so IBIAS must be held close to 10 uA. Input
and output common mode are both 1.5 V, which keeps both cascode pairs saturated at a 1.0 V
differential output swing down to a 3.0 V supply.

The sizes are those that `make size` writes to build/stage1/design.json from
specs/stage1.yaml, and the template and the layout generator read them from there. The Sizing
core datasheet gives the method. The input pair runs at a gm/Id of 15 /V. The PMOS sources and
NMOS sinks run at the gm/Id that holds the white noise of pair, sources and sinks to twice
the pair's alone, 5.0 /V, and are widened where their Vdsat at the hot corners would not
leave the cascodes room. The cascodes are wide enough for a Vdsat of 0.20 V at the hot
corners, so that they stand at least 0.30 V above it at the swing end. The tail runs at a
gm/Id of 7 /V. Lengths follow the role, 0.6 um for the input pair, 1.0 um for the sources and
cascodes, 2.0 um for the tail and 3.0 um for the sinks, and the bias copies take the length
of the device they copy. The VCP and VCN diodes are 2 um and 3 um long.

At 3.0 V with the outputs at 1.0 V and 2.0 V each side has 1.0 V for a current source and its
cascode. The sources and sinks need no widening in this design. Their Vdsat is at most 0.30 V
and 0.36 V, both at ss_hot_low, and VCP and VCN leave them 0.13 V above it. The PMOS cascodes
take the remaining 0.57 V and the NMOS cascodes 0.51 V, so that at the swing end they stand
0.37 V and 0.31 V above their Vdsat at ss_hot_low. These voltages are the sizing core's, from
its device tables, as build/stage1/design.json records them.

The mirrors do not run at equal drain voltages. At 3.3 V MB1 sits about 1.4 V above MB0 and
1.6 V above the tail, and the sinks about 0.5 V below their VBN diode. The NMOS mirrors of
IBIAS are therefore 2 um long and the sinks and their diode 3 um. Each bias copy is its main
device scaled by the current ratio, with its finger width on the kit's 5 nm grid so that the
ratio holds. MB3 alone is set by simulation. `make size` runs the schematic at ff, 85 C and
3.0 V and at ss, -40 C and 3.3 V, and re-ratios MB3 until the CMFB half sits as far below VBN
at the hot end as above it at the cold end. MB3 came out at 14.115 um, 1.2 % over three times
MB2, with the CMFB half 4.61 mV below VBN at the hot end and 4.23 mV above it at the cold end.
The offset also moves with the supply, as section 3 gives.

The sizes below are those of build/stage1/design.json at commit fe6621f. Widths and lengths
are in um, and W is the width of all fingers together.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - W
     - L
     - fingers
   * - input pair
     - M1, M2
     - 90.5
     - 0.6
     - 10
   * - tail
     - M0
     - 117.6
     - 2.0
     - 12
   * - PMOS sources
     - MP1, MP2
     - 93.0
     - 1.0
     - 10
   * - PMOS cascodes
     - MPC1, MPC2
     - 190.0
     - 1.0
     - 20
   * - NMOS cascodes
     - MNC1, MNC2
     - 77.2
     - 1.0
     - 8
   * - sinks, VBN and CMFB halves
     - MN1, MN2, MN1C, MN2C
     - 20.2
     - 3.0
     - 4
   * - IBIAS diode and its bias mirrors
     - MB0, MB1, MB5
     - 5.88
     - 2.0
     - 1
   * - PMOS source diode, VCN source
     - MB2, MB7
     - 4.65
     - 1.0
     - 1
   * - VBN mirror
     - MB3
     - 14.115
     - 1.0
     - 2
   * - VBN diode
     - MB4
     - 12.12
     - 3.0
     - 2
   * - VCP diode
     - MB6
     - 2.31
     - 2.0
     - 1
   * - VCN diode
     - MB8
     - 0.945
     - 3.0
     - 1

The layout stacks eight guard-ringed groups in one column, mirrored about its vertical axis.
The input pair is drawn as AB over BA with five fingers a unit and a dummy finger at each row
end, the cross quad that ten fingers allow. The cell measures 59.7 um by 135.1 um, 8,068 um2,
by the bounding box of build/gds/fc_ota.gds from `make layout` at commit fe6621f (build/gds/stage1/ since the repair for every converter). The
measured figures of sections 3 to 7 are those of these sizes, at commit fe6621f.

2 cap_array
===========

cap_array holds C1 (16 units) and C2 (15 units) of both half-circuits as cap_cmim units of
5.8 um by 5.8 um, the unit side that `make size` writes to build/stage1/design.json. At
1.5 fF/um2 times the area plus 40 aF/um times the perimeter a unit is 51.4 fF, and C1 + C2 is
1.593 pF a side as drawn. Each side fills a block of its own, 11 units wide and 3 rows high,
so that every row holds units of one side only. The P block lies above a middle row of
dummies and the N block, its mirror image, below it. A full ring of dummy units surrounds the
array. The pattern below is the one the generator draws (1P is C1 of the positive side, 2N is
C2 of the negative side, and dashes are dummies).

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
width plus the 0.6 um Metal5 space, 7.6 um, and the two exit gaps add 2.72 um each. The cell
measures 101.8 um by 73.2 um, 7,456 um2, by the bounding box of build/gds/cap_array.gds from
`make layout` at commit fe6621f.

The links, stubs and tracks follow from extractions of variants of the array, drawn while
the generator was written and not kept in it. Those variants were drawn and extracted on the
5.6 um unit of the hand-sized array, before the sizing core set the unit, and they have not
been repeated on the present unit of 5.8 um. The tracks under the plate gaps and the uneven
TopMetal1 around the units of the outer rows set the C2/C1 error, because both couple to C1
and C2 alike rather than in proportion to their units. The table below gives the figures of
those variants at tt from `signoff extract`, with the C2/C1 error worked out from the
extracted couplings. The last row is the drawing the generator makes, on the 5.6 um unit.
On the present 5.8 um unit the cap bench gives a C2/C1 error of 0.0173 % and a summing-node
parasitic of 23.35 fF at tt, in the run of section 3.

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
corner of the worst one. The run was `signoff run signoff/residue_stage.toml -D corners=full
-j 3` at commit fe6621f. It ended SIGNOFF OPEN on the stage rows of signoff/pending alone.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - least
     - greatest
     - worst at
   * - design_ota_dc_gain (dB)
     - 73 min
     - 83.84
     - 84.94
     - ss_hot_low
   * - design_ota_swing_gain (dB)
     - 70 min
     - 81.19
     - 84.02
     - ss_hot_low
   * - design_ota_swing_drop (dB)
     - 3 max
     - 0.92
     - 2.65
     - ss_hot_low
   * - design_ota_phase_margin (deg)
     - 60 min
     - 81.64
     - 82.14
     - ff_wcs
   * - design_ota_ugf (MHz)
     - 50 min
     - 77.86
     - 98.38
     - ss_hot_low
   * - design_ota_noise_density (nV/rtHz)
     - 12 max
     - 6.49
     - 8.83
     - ss_hot_low
   * - design_ota_amp_noise (uV rms)
     - 80 max
     - 55.74
     - 69.18
     - ss_hot_low
   * - design_ota_supply (mA)
     - 0.6 max
     - 0.473
     - 0.480
     - ff_bcs and ff_wcs
   * - design_ota_cmfb_offset (mV)
     - 10 max
     - 0.91
     - 7.40
     - ff_hot_low
   * - design_cap_ratio (%)
     - 0.1 max
     - 0.0157
     - 0.0191
     - ff_bcs and ss_bcs
   * - design_cap_cs_side (pF)
     - 1.26 min
     - 1.458
     - 1.771
     - ff_bcs and ss_bcs
   * - design_cap_sum_parasitic (fF)
     - 120 max
     - 23.34
     - 23.35
     - ff_wcs and ss_wcs
   * - design_cap_plate_parasitic (fF)
     - 120 max
     - 83.863
     - 83.864
     - all but ff_bcs and ss_bcs
   * - design_cap_area (um2)
     - 8,000 max
     - 7,456
     - 7,456
     - all

Every row is met at all ten corners. The swing drop is largest at the two 3.0 V, 85 C
corners, 2.65 dB at ss_hot_low and 2.29 dB at ff_hot_low, where the sizing core leaves the
sources and sinks 0.13 V and the cascodes 0.31 V to 0.37 V above their Vdsat at the swing
ends. The CMFB half sits between 7.40 mV below VBN (ff_hot_low) and 1.44 mV above it
(ss_cold), and the offset row holds the absolute value. It lies below VBN at the other eight
corners. The trim of section 1 left the schematic 4.61 mV below VBN at its hot end and
4.23 mV above it at its cold end, so the extracted cell sits about 2.8 mV lower at both ends.

The corner set reaches 3.0 V but not 3.6 V. `signoff sim signoff/residue_stage.toml ota -D
corners=full --at vdd=3.6 -j 3` at commit fe6621f ran the ota bench at all ten corners with a
3.6 V supply. Every design_ota row is met there, with 84.62 dB of DC gain, 1.79 dB of swing
drop and 69.26 uV of amplify-phase noise at the worst. Against the same corners in the run of
the table the CMFB half rises by 5.7 mV/V to 7.3 mV/V of supply, and it reaches 3.14 mV above
VBN at ss_cold.

The limits follow from the stage budgets. The 73 dB of DC gain gives 66 dB of loop gain at a
feedback factor of 0.47. The 50 MHz unity-gain frequency keeps linear settling inside the
settling budget that slewing leaves at ss_wcs. The amplify-phase share of 80 uV leaves room
for about 87 uV of sampled kT/C noise at 85 C with bcs capacitors within the 120 uV of the
specification, and 12 nV/rtHz is the white density that gives that share over the noise
bandwidth of a 50 MHz OTA. The supply row keeps the OTA within a quarter of the stage's
2.5 mA. The capacitor-sum limit of 1.26 pF was set as the first cut's Cs of 1.40 pF at its
bcs value. The sized array's Cs is larger, 1.593 pF a side as drawn and 1.458 pF to 1.771 pF
extracted over the ten corners. At its limit of 120 fF the summing-node parasitic would take
about 5 % from the feedback factor.

4 Feedback factor
=================

The ota bench measures the feedback factor C1 / (C1 + C2 + Cpar + Cin) of each side from the
extracted array and the extracted OTA at each corner, and uses the lower side in its amplify
network and its loop point. C1 and C2 are the couplings from each bottom plate to its summing
node, Cpar is the rest of the summing node's capacitance with the SUMP-SUMN coupling counted
twice, and Cin is the OTA's input capacitance at its balance point. A copy of the OTA whose
outputs are driven with the summing nodes on its inputs gives the factor directly, and the
bench fails when the two differ by more than 2 %. The table below gives the figures of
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
     - 833.2
     - 781.3
     - 23.35
     - 117.1
     - 0.4748
     - 0.4805
     - 78.16
   * - ss_wcs
     - 914.0
     - 857.0
     - 23.35
     - 115.0
     - 0.4787
     - 0.4838
     - 78.22
   * - ff_bcs
     - 752.5
     - 705.6
     - 23.34
     - 119.3
     - 0.4701
     - 0.4765
     - 78.08
   * - ss_hot_low
     - 914.2
     - 857.2
     - 23.35
     - 115.8
     - 0.4785
     - 0.4832
     - 77.44
   * - ss_cold
     - 913.8
     - 856.8
     - 23.35
     - 114.8
     - 0.4787
     - 0.4839
     - 78.54
   * - ff_hot_low
     - 752.7
     - 705.7
     - 23.35
     - 120.1
     - 0.4699
     - 0.4758
     - 77.32

The other four corners lie inside these figures. The feedback factor is 0.470 to 0.479. The
driven copy gives a factor 1.0 % to 1.4 % above it at every corner, inside the bench's 2 %.
The input pair of 90.5 um brings most of the parasitic, 115 fF to 120 fF a side against the
array's 23.34 fF to 23.35 fF. The loop gain A0 beta at zero output stays at 77.3 dB or more,
against the 66 dB that the stage needs.

5 Second figures
================

Each kind of OTA figure that the bench reports is compared once with a second figure at tt,
27 C and 3.3 V on the schematic, in tests/test_ota_second_figures.py. The DC gain is set
against gm_in times the output resistance from the devices' operating point, body effect of
the cascodes included. The unity-gain frequency is set against gm_in / (2 pi C_out), with
C_out the load and the cascodes' drain capacitances, 2.512 pF in all. The phase margin is set
against the overshoot of a small closed-loop step in the amplify network, by the
second-order relation, with the next stage cut to 0.2 pF so that the loop overshoots. The
table below gives the figures of `PYTHONPATH=src python3 -m pytest -s
tests/test_ota_second_figures.py` at commit fe6621f. A factor of 2 in any figure falls far
outside each tolerance.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second figure
     - tolerance
   * - DC gain (dB)
     - 84.66
     - 84.91
     - 1 dB
   * - unity-gain frequency (MHz)
     - 89.78
     - 93.79
     - 10 %
   * - phase margin at the bench load (deg), a copy of the bench's method
     - 81.47
     - 81.47
     - 1 deg
   * - phase margin at 0.2 pF (deg), against 6.563 % overshoot
     - 62.28
     - 62.64
     - 8 deg

The second-order relation leaves out the right-half-plane zero that the C1 feedthrough puts
at gm_in / (2 pi C1), which the bench's phase margin leaves out as well. With the pair's gm of
1.480 mS from the test's operating point and the drawn C1 of 822.2 fF, the zero lies near
287 MHz and costs about 8 degrees at the loop crossing of the test's copy of the bench, near
42 MHz. The stressed comparison agrees within 0.4 degrees, and no test measures that zero on
its own.

6 Closed-loop step
==================

The step bench closes fc_ota in the amplify network of cap_array and steps the differential
output by 2.0 V, from the low end to the high end of full scale. It has no row, since the
stage settling row needs the switches and the stage, so `signoff run` leaves it out with a
note and `make step` runs it with `signoff sim`. The table below repeats the step of section 3
of Design review at ss_hot_low (ss, wcs capacitors, 85 C, 3.0 V) and gives tt beside it. The
extracted rows come from `signoff sim signoff/residue_stage.toml step -D corners=full -j 3`
at commit fe6621f. The schematic rows come from the same command with `--corner
tt,ss_hot_low --schematic -j 2`, and the rows with ideal units from it with `--corner
tt,ss_hot_low -j 2` and ARCSIZE_STEP_ARRAY=ideal in the environment, both at commit
fe6621f. Ideal units are 16 and 15 cap_cmim units of the drawn size with no wiring, which is
also what the schematic of cap_array holds. The switches are ideal.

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
     - 45.07
     - 1.9997
     - 77.2
     - 3.23
   * - tt
     - extracted
     - ideal units
     - 45.53
     - 1.9977
     - 76.9
     - 3.31
   * - tt
     - extracted
     - extracted
     - 47.89
     - 1.9977
     - 74.3
     - 3.48
   * - ss_hot_low
     - schematic
     - schematic
     - 48.25
     - 1.9996
     - 77.2
     - 3.68
   * - ss_hot_low
     - extracted
     - ideal units
     - 48.74
     - 1.9978
     - 77.0
     - 3.77
   * - ss_hot_low
     - extracted
     - extracted
     - 51.23
     - 1.9978
     - 74.4
     - 3.96

The extracted array adds 2.5 ns at ss_hot_low to the step with ideal units. Over the ten
corners the extracted step settles in 46.6 ns (ss_cold) to 51.2 ns (ss_hot_low), which leaves
about 29 ns of the 80 ns for the switches, the non-overlap and the CMFB. The hand-sized
fc_ota of commit aa98b16, with a 180 uA tail, settled in 57.0 ns at ss_hot_low.

On the extracted fc_ota the step is 1.9974 V to 1.9979 V over the ten corners, about 2 mV
short of the schematic's, with ideal units as with the extracted array. On the fc_ota of
commit ed2cc5e the extraction coupled each output to the summing inputs by about 1 fF,
0.84 fF to the input of its own feedback and 0.19 fF to the other. By hand count that adds
about 0.65 fF to C1 of each side, 0.085 % or 1.7 mV of the step, since the plate steps follow
C2/C1 of the array alone. No run has removed those capacitors to confirm it, and the count
was not repeated on the present fc_ota. The settling time is measured to the step's own
final value, so the shortfall does not enter it.

7 Bench method
==============

The ota bench runs one ngspice process a corner on the extracted fc_ota and cap_array. The
OTA's DC point is closed through 1 GH inductors from each output to the opposite input, so
that AC above 1 Hz sees the open loop, and an ideal bench amplifier closes the CMFB loop.
Gain, unity-gain frequency and phase margin come from the open-loop AC response into the
effective load a side, and the gain at the swing ends from the same response with the
differential output forced to +1.0 V and -1.0 V. The effective load is fc_ota.load_pf of
build/stage1/design.json, which the sizing core works out at tt and which is 2.4238 pF for
the present design. The loop point is where the open-loop gain falls to one over the
measured feedback factor.

An AC analysis at 1 MHz comes first. Six copies of cap_array, each with one port driven and
every other port held, give every coupling of the array. A copy of the OTA with its outputs
driven differentially at 1.5 V and its inputs on the summing nodes of a further array gives
the OTA's input capacitance and the feedback factor directly. The bench then sets the
next-stage load of the amplify copy to the effective load less C1 (1 - beta), 1.986 pF at tt.

The amplify copy puts the OTA in the flip-around network of cap_array, C1 from each output to
its summing node and C2 from the summing node to the noise source. Each summing node is held
through a noiseless 1 TOhm to its own output, so that the DC loop balances the OTA. A hold at
1.5 V left the input offset and the gate leakage open loop, and the extracted OTA railed.
The gate leakage through the holds leaves the outputs 85.8 mV apart at tt on the extracted
netlist, well inside the 1.0 V of swing that the swing rows judge. That figure is the
operating point of the tt deck of the run of section 3, run again on its own in ngspice at
commit fe6621f. The amplify copy's output noise is integrated from 1 Hz and divided by
(C1 + C2)/C1 of the extracted array. The cap bench is the same set of six array copies on
cap_array alone at 1 MHz.

The step bench holds each summing node through a noiseless 100 GOhm to its own output,
shifted by half the start level, so that the DC loop balances the OTA with the outputs at the
low end. An .ic there failed every operating-point method at ss_cold. The same AC analysis of
two array copies gives C1, C2 and each summing node's total capacitance. Each C2 plate then
steps by 1.0 V times C1/C2 of its side, and each output carries the effective load less
C1 (1 - beta) as the next-stage load, where beta is C1 over the summing node's total and so
leaves out the OTA's input capacitance. That load is 2.014 pF at tt on the extracted array.
The step edge comes 50 ns after the start and is held for 1 us, with time steps of 0.5 ns at
most. The final value is the mean of the last 10 ns of the hold, and the settling time runs
from the edge to the last time that the differential output lies outside 1 mV of it. The
slew rate is the mean slope from 30 % to 70 % of the step. The bench fails when the output
moves more than 1 mV in the 20 ns before the edge, when the step is more than 1 % from 2.0 V,
and when the output leaves the band within 200 ns of the end of the hold.
