.. ----------------------------------------------------------------------
.. comparator.rst  latch_comparator, design and measured figures
.. ----------------------------------------------------------------------

================
latch_comparator
================

1 Design
========

latch_comparator decides the digit of the residue stage. A StrongARM latch on sg13_hv_nmos
and sg13_hv_pmos resets while PHI1B is low and evaluates while it is high, so it decides the
stage input present when phi1 falls. Its two outputs go through two inverters each into an
SR latch of two NAND gates, which holds the digit through phi2 and the next phi1. The digit
D is 1 when INP is above INN. A NAND-NAND mux gives D = DFORCE while FORCE is high. Two NAND
gates form PHI2 and D and PHI2 and not D, and inverters drive SELECT1, SELECT1B, SELECT0 and
SELECT0B. The cell holds 63 devices and no ideal element.

The ports are given below.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VDD, VSS
     - 3.3 V supply and ground
   * - INP, INN
     - stage input, common mode 1.5 V
   * - PHI1B
     - evaluate while high, reset while low
   * - PHI2
     - amplify phase, gates the select outputs
   * - FORCE, DFORCE
     - forced-digit enable and value
   * - D
     - digit
   * - SELECT1, SELECT1B, SELECT0, SELECT0B
     - reference-switch drive and complements

The inverters between the latch and the SR latch are there for the offset. With the NAND
inputs straight on the latch outputs, the input of the NAND that the held state turns on
loaded one side more than the other, and the threshold moved 21 mV towards the previous
digit.

2 Sizing
========

`make size` sizes the cell with the rest of the stage and writes its devices and targets
to build/stage1/design.json under latch_comparator, from which `make netlist` renders
netlists/stage1/latch_comparator.spice. The offset row is half the over-range room
(2 - G)/G Vref, and the sizing aims at a 3-sigma offset of half the row, 7.7 mV at the
specification's gain of 1.94. The input pair takes 60 % of that variance. Its area follows
Pelgrom's rule with the kit's threshold and current-factor coefficients, and its length of
2 um holds the kit's 3 nm length spread to about 0.9 mV. The cross-coupled pairs are 1 um
long and take the rest, divided by a pair gain of 3. Each select driver switches the widest
gate on its line from 10 % to 90 % within 0.5 ns at ss_hot_low. The stage passes that gate
from its reference switches, two switches of 9 units on each line, which puts 90 um of PMOS
gate on SELECT1B and SELECT0B. The logic ahead of the drivers tapers by 3.

The three sizings below were measured over 40 mismatch samples at tt with `signoff run
--only spec`, while the cell was built and before its select drivers took the stage's
switch load, with 10 um NMOS and 10 um PMOS reference switches in the bench.

.. list-table::
   :header-rows: 1

   * - input pair
     - latch NMOS and PMOS
     - sigma
     - largest offset
     - decision at ss_wcs
   * - 21.6/1.0 um
     - 16.4/0.45, 7.6/0.40 um
     - 4.03 mV
     - 10.2 mV
     - 0.92 ns
   * - 12.9/2.0 um
     - 7.4/1.0, 3.05/1.0 um
     - 3.10 mV
     - 8.25 mV
     - 2.09 ns
   * - 17.0/2.0 um
     - 8.2/1.0, 3.4/1.0 um
     - 2.93 mV
     - 7.86 mV
     - 1.99 ns

The first sizing counted Pelgrom's area term alone. The kit also spreads each device's
length by 3 nm whatever its area, which at 1 um and 0.45 um gave as much offset as the area
term. The third sizing is the design. Its 3-sigma offset of 8.8 mV is above the 7.7 mV aim
and well inside the 16 mV row.

The sizing also predicts the decision time at ss_hot_low, from the cell's own sizes and the
device tables, and the stage's clock takes twice that prediction, rounded up to 0.5 ns, as
the comparator's share of the half period (Sizing core datasheet, section 3.2). The
prediction has four parts. The pair's current at the common mode first pulls the X nodes
down by the NMOS threshold and then the latch nodes with them by the PMOS threshold. The latch
then regenerates with the time constant of its node capacitance over gm_n + gm_p at the trip
point, from three times the bench's 1 mV overdrive to half the supply. The two buffers, both
SR gates, the mux and the drive chain follow, each at its own load and at half the saturation
current of its weaker side. The share is taken at a stand-in select load of 40 um, because
the drive chain is sized to the edge aim whatever its load, and the drawn cell must fit the
share with its margin or the run stops. For stage1 the prediction is 2.10 ns at the stand-in
load and 2.14 ns as drawn, and the share is 4.5 ns, where it was a fixed 10 ns before.

The table below compares the predicted path from PHI1B to D, without the drive chain, with
the bench's rising and falling decision times on the schematic over the full corner set,
as drawn for stage1 with two reference switches of 9 units on each select pair.
tests/cases/comparator_decision_stage1.json holds these sizes and times.

.. list-table::
   :header-rows: 1

   * - corner
     - predicted to D, ns
     - rising, ns
     - falling, ns
     - predicted with the chain, ns
   * - tt
     - 1.10
     - 0.97
     - 1.83
     - 1.61
   * - ss_wcs
     - 1.24
     - 1.11
     - 1.99
     - 1.81
   * - ff_bcs
     - 0.99
     - 0.86
     - 1.69
     - 1.45
   * - ss_hot_low
     - 1.49
     - 1.31
     - 2.53
     - 2.14
   * - ff_hot_low
     - 1.20
     - 1.03
     - 2.17
     - 1.72
   * - ss_cold
     - 1.10
     - 0.99
     - 1.66
     - 1.64

The prediction lies 11 % to 16 % above the rising decision at every corner and finds the
slowest corner. It leaves out the recovery of the losing latch side that a falling digit
waits for (section 5), so the falling decision took 1.5 to 1.8 times the predicted path to
D. The margin of two holds that recovery. At ss_hot_low the falling decision and the
predicted chain take 3.18 ns of the 4.5 ns share.

3 Bench
=======

The comparator bench runs every trial of a corner or sample in one ngspice process. Each
trial is one stage period up to the read of the digit at 114 ns. PHI1B first evaluates a
preset input of 100 mV of the opposite sign, so that every trial starts from the other
digit, and then rises at 100 ns on the trial input. The bench first proves that the digit
is 0 at -50 mV and 1 at +50 mV, then bisects 10 times to a resolution of 98 uV. The
decision time runs from PHI1B to D, both at VDD/2, at 1 mV beyond the threshold of either
sign, and the slower sign counts. These two trials run to 200 ns with two of the stage's
reference switches on each select pair, as design.json draws them, and the bench checks the
select levels before and during phi2. Four more trials with FORCE high check that D follows DFORCE
at +50 mV and -50 mV.

4 Measured figures
==================

The table gives the figures of the schematic from `signoff run signoff/residue_stage.toml`
at commit 3879bb2, with the select drivers and the switch load of the stage.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_wcs
     - ff_bcs
     - 40 samples at tt
   * - offset, mV
     - -0.05
     - -0.05
     - -0.05
     - -6.59 to 7.86, sigma 2.89
   * - decision time, ns
     - 1.83
     - 1.99
     - 1.69
     - 1.82 to 1.85
   * - select edge, ns
     - 0.13
     - 0.15
     - 0.13
     - 0.13 to 0.14

5 Limits of the design
======================

The losing side of the latch falls to about 1.3 V before it recovers at 1 mV of overdrive,
below the threshold of its inverter. Both NAND inputs are then low for a moment and both SR
outputs high. When the new digit is 0 and the previous one was 0, D therefore rises to
VDD for about 1 ns after PHI1B and falls back. The select outputs are gated by PHI2 and do
not see it. For the same reason a falling digit waits for the losing side to recover, and
the decision time of that sign is about twice that of a rising one.
