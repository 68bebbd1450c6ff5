{#- ----------------------------------------------------------------------
    cap_array.spice.j2  C1 and C2 of both sides with dummies
    ---------------------------------------------------------------------- #}
.subckt cap_array SUMP SUMN C1P C2P C1N C2N DUMMY

* ==== positive side ===================================================
XC1P SUMP C1P cap_cmim w={{ '%g' % unit_w }}u l={{ '%g' % unit_l }}u m={{ c1_units }}
XC2P SUMP C2P cap_cmim w={{ '%g' % unit_w }}u l={{ '%g' % unit_l }}u m={{ c2_units }}

* ==== negative side ===================================================
XC1N SUMN C1N cap_cmim w={{ '%g' % unit_w }}u l={{ '%g' % unit_l }}u m={{ c1_units }}
XC2N SUMN C2N cap_cmim w={{ '%g' % unit_w }}u l={{ '%g' % unit_l }}u m={{ c2_units }}
.ends cap_array
