* deliberate test bug: 5 mV in series with the gate of input device M1
* The comparator bench test moves M1's gate to INP_SHIFTED in a copy of
* latch_comparator.spice and adds this source inside the subcircuit.
VSHIFT INP_SHIFTED INP 5e-3
