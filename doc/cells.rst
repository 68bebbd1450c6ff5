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
5.6 um by 5.6 um, about 47.9 fF each. The 62 active units fill a 9 by 7 core whose centre
place is a dummy, and a full ring of dummy units surrounds the core. The pattern below is the
one the generator draws (1P is C1 of the positive side, 2N is C2 of the negative side, and
dashes are dummies). The centroids of all four capacitors fall on the array centre.

::

    -- -- -- -- -- -- -- -- -- -- --
    -- 1P 2N 1N 2P 2N 1N 2N 1N 2P --
    -- 1N 2P 1P 1N 1P 2P 1P 2P 1P --
    -- 1P 2N 1N 2P 2N 1N 2N 1P 2N --
    -- 1N 2P 1P 2N -- 2P 1P 2P 1N --
    -- 2N 1P 2N 1N 2P 2N 1N 2N 1P --
    -- 1P 2P 1P 2P 1P 1N 1P 2P 1N --
    -- 2P 1N 2N 1N 2N 2P 1N 2N 1P --
    -- -- -- -- -- -- -- -- -- -- --

Top plates are joined on TopMetal1 into a SUMP bus and a SUMN bus. Bottom plates run on
Metal4 tracks to their collectors. Every active unit sits in a hole of a Metal5 sheet tied to
DUMMY, so each unit sees the same surroundings. The array measures 15,481 um2.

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
