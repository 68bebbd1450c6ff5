* ----------------------------------------------------------------------
* cap_array_parasitic.spice  cap_array with hand-placed parasitics
* ----------------------------------------------------------------------
* The units and the wiring capacitors below give, by hand,
*   SUMP parasitic  10 + 4 + 2 x 3              = 20 fF
*   SUMN parasitic  12 + 1 + 2 x 3              = 19 fF
*   C1P plate       50 + 10 + 14 + 2 x 2        = 78 fF
*   C2P plate       50 + 8                      = 58 fF
*   C1N plate       2 x 2 + 6                   = 10 fF
*   C2N plate       9                           =  9 fF
.subckt cap_array SUMP SUMN C1P C2P C1N C2N DUMMY
XC1P SUMP C1P cap_cmim w=5.6u l=5.6u m=16
XC2P SUMP C2P cap_cmim w=5.6u l=5.6u m=15
XC1N SUMN C1N cap_cmim w=5.6u l=5.6u m=16
XC2N SUMN C2N cap_cmim w=5.6u l=5.6u m=15

* ==== summing nodes ===================================================
Csump_dummy  SUMP  DUMMY  10f
Csump_ground SUMP  0      4f
Csumn_dummy  SUMN  DUMMY  12f
Csumn_ground SUMN  0      1f
Csump_sumn   SUMP  SUMN   3f

* ==== bottom plates ===================================================
Cc1p_c2p     C1P   C2P    50f
Cc1p_dummy   C1P   DUMMY  10f
Cc1p_ground  C1P   0      14f
Cc1p_c1n     C1P   C1N    2f
Cc2p_ground  C2P   0      8f
Cc1n_ground  C1N   0      6f
Cc2n_dummy   C2N   DUMMY  9f
.ends cap_array
