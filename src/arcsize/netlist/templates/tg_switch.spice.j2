{#- ----------------------------------------------------------------------
    tg_switch.spice.j2  unit hv transmission gate
    ---------------------------------------------------------------------- #}
* closed while PHASE is high and PHASEB low; switches are m units of it
.subckt tg_switch A B PHASE PHASEB VDD VSS
XMN A PHASE B VSS sg13_hv_nmos w={{ '%g' % nmos_w }}u l={{ '%g' % nmos_l }}u ng=1 m=1
XMP A PHASEB B VDD sg13_hv_pmos w={{ '%g' % pmos_w }}u l={{ '%g' % pmos_l }}u ng=1 m=1
.ends tg_switch
