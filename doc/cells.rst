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

The mirrors do not run at equal drain voltages: MB1 sits 1.3 V to 1.7 V above MB0 and the
tail, and the sinks about 0.5 V below their VBN diode. The NMOS mirrors of IBIAS are therefore
2 um long and the sinks and their diode 3 um, which keeps each error to a few per cent, and
MB3 is 0.75 % under three times MB2 for what remains at 27 C. The CMFB half then sits within
4.3 mV of VBN at every corner. The rest moves with temperature and with the supply, about
7 mV/V through MB1; a cascode on MB1 would remove the supply part.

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

The design rows are measured on the extracted netlists by the ota and cap benches. The table
gives the least and greatest figure over the ten corners of the full set (the three CI corners
and the seven of residue_stage.corners-full.toml), and the corner of the worst one. The run
was `signoff run signoff/residue_stage.toml -D corners=full` at commit 23df250.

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
     - 83.68
     - 84.04
     - ff_bcs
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
     - 58.77
     - 73.09
     - ss_hot_low
   * - design_ota_supply (mA)
     - 0.6 max
     - 0.433
     - 0.439
     - ff_bcs
   * - design_ota_cmfb_offset (mV)
     - 10 max
     - 0.14
     - 4.28
     - ss_cold
   * - design_cap_ratio (%)
     - 0.1 max
     - 0.0036
     - 0.0045
     - ff_hot_low
   * - design_cap_cs_side (pF)
     - 1.26 min
     - 1.356
     - 1.648
     - ff_bcs

Every row is met at all ten corners. The swing drop is largest at the two 3.0 V, 85 C
corners, 2.11 dB at ss_hot_low and 1.90 dB at ff_hot_low, where the sources and sinks stand
0.12 V to 0.15 V and the cascodes over 0.3 V above their Vdsat at the swing ends. The CMFB
half sits between 4.07 mV below VBN (ff_hot_low) and 4.28 mV above it (ss_cold); the offset
row holds the absolute value. The amplify-phase noise keeps 9 % of margin, the noise density
16 %, the unity-gain frequency 35 % and the phase margin 23 degrees, so a feedback factor of
0.46 instead of 0.47 moves them by well under that (0.15 % more amplify-phase noise on the
schematic).
The input pair is 64 um wide for that noise margin, which adds about 20 fF a side to the
input capacitance that the feedback factor of the stage will see.

The limits follow from the stage budgets. The 73 dB of DC gain gives 66 dB of loop gain at a
feedback factor of 0.47. The 50 MHz unity-gain frequency keeps linear settling inside the
settling budget that slewing leaves at ss_wcs. The amplify-phase share of 80 uV leaves room
for about 87 uV of sampled kT/C noise at 85 C with bcs capacitors within the 120 uV of the
specification, and 12 nV/rtHz is the white density that gives that share over the noise
bandwidth of a 50 MHz OTA. The supply row keeps the OTA within a quarter of the stage's
2.5 mA. The capacitor sum of 1.26 pF is the first-cut Cs of 1.40 pF at its bcs value.

4 Bench method
==============

The ota bench runs one ngspice process a corner. The OTA's DC point is closed through 1 GH
inductors from each output to the opposite input, so that AC above 1 Hz sees the open loop,
and an ideal bench amplifier closes the CMFB loop. Gain, unity-gain frequency and phase margin
come from the open-loop AC response into 2.3 pF a side, and the gain at the swing ends from
the same response with the differential output forced to +1.0 V and -1.0 V. A second copy of
the OTA sits in the amplify-phase network of C1 and C2, with its summing nodes held at 1.5 V
through noiseless 1 TOhm resistors, and its output noise is integrated from 1 Hz and divided
by the ideal gain (C1 + C2)/C1. The cap bench drives each bottom-plate port with 1 V at 1 MHz
while every other port is held, and takes each coupling capacitance from the current into the
summing node.

The step bench closes fc_ota in the amplify-phase network of cap_array. SUMP drives INN and
SUMN drives INP, the C1 plates return to the outputs of their own sides, and ideal sources
step the C2 plates. Each plate moves by 1.0 V times C1/C2 of its side, so that the
differential output steps from -1.0 V to +1.0 V. An AC analysis of two array copies in the
same ngspice process gives C1, C2 and the total capacitance of each summing node before the
transient starts. The feedback factor is C1 over that total, so it leaves out the input
capacitance of the OTA. Each output carries 2.3 pF less C1 (1 - beta) as the next-stage
load. The summing nodes are held at 1.5 V through noiseless 1 TOhm resistors with gmin at
1e-15 S, and .ic starts the outputs at the low end. The step edge comes 50 ns after the
start and is held for 1 us, with time steps of 0.5 ns at most. The final value is the mean
of the last 10 ns of the hold. The settling time runs from the edge to the last time that
the differential output lies outside 1 mV of the final value. The slew rate is the mean
slope from 30 % to 70 % of the step. The bench fails when the output moves more than 1 mV in
the 20 ns before the edge, when the step is more than 1 % from 2.0 V, and when the output
leaves the band within 200 ns of the end of the hold.

With ARCSIZE_STEP_ARRAY=ideal (or --array ideal) the bench puts 16 and 15 kit cap_cmim units
of 5.6 um by 5.6 um in place of cap_array, with no wiring. These follow the capacitor corner.
At typical each unit is 47.94 fF.

5 Closed-loop step
==================

The step bench has no row yet. The stage settling row needs the switches and the stage, so
`signoff run` leaves the bench out with a note. The table below gives the figures of
`signoff sim signoff/residue_stage.toml step` at tt and at ss_hot_low, the latter with
-D corners=full. The ideal-unit rows ran with ARCSIZE_STEP_ARRAY=ideal and the schematic
rows with --schematic. Every run used -j 2 at commit ed2cc5e.

.. list-table::
   :header-rows: 1

   * - corner
     - fc_ota
     - array
     - settle (ns)
     - step (V)
     - slew (V/us)
     - tau (ns)
   * - tt
     - schematic
     - schematic
     - 52.50
     - 1.9995
     - 72.2
     - 4.27
   * - tt
     - extracted
     - ideal units
     - 52.94
     - 1.9978
     - 71.8
     - 4.34
   * - tt
     - extracted
     - extracted
     - 55.73
     - 1.9978
     - 69.5
     - 4.56
   * - ss_hot_low
     - schematic
     - schematic
     - 56.95
     - 1.9994
     - 71.8
     - 4.91
   * - ss_hot_low
     - extracted
     - ideal units
     - 57.40
     - 1.9978
     - 71.4
     - 4.97
   * - ss_hot_low
     - extracted
     - extracted
     - 60.38
     - 1.9978
     - 69.0
     - 5.23

The redrawn array adds 3.0 ns at ss_hot_low to the step with ideal units. The review
measured 56.5 ns with ideal C1 and C2 and 71.3 ns with the old array at the same corner. Over the
ten corners of the full set, run as the same command with -D corners=full and no --corner,
the extracted step settles in 53.9 ns (ss_cold) to 60.4 ns (ss_hot_low).

On the extracted fc_ota the step is 1.9975 V to 1.9980 V over the ten corners. At tt and
ss_hot_low that is 1.6 mV to 1.7 mV short of the schematic. In a probe copy of the tt deck the
summing-node error moved by only 0.23 mV over the step, so loop gain does not explain it. The
extracted fc_ota couples OUTP to INN by 0.84 fF and OUTN to INN by 0.19 fF,
and the mirror pair alike on INP. By hand count that adds about 0.65 fF to C1 of each side,
0.085 % or 1.7 mV of the step, since the plate steps follow C2/C1 of the array alone. No run
has yet removed those capacitors to confirm it. The shortfall is about 0.08 % of full scale,
more than the 1 mV settling band.
