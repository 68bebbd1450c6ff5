{#- ----------------------------------------------------------------------
    sc_cmfb.spice.j2  switched-capacitor common-mode feedback
    ---------------------------------------------------------------------- #}
{%- macro gate(name, a, b, phase) -%}
XM{{ name }}N {{ a }} {{ phase }} {{ b }} VSS sg13_hv_nmos w={{ '%g' % nmos_w }}u l={{ '%g' % nmos_l }}u ng=1 m=1
XM{{ name }}P {{ a }} {{ phase }}B {{ b }} VDD sg13_hv_pmos w={{ '%g' % pmos_w }}u l={{ '%g' % pmos_l }}u ng=1 m=1
{%- endmacro %}
.subckt sc_cmfb OUTP OUTN CMFB VCM VCMFB PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS

* ==== sense capacitors ================================================
* top plates on the control node, which carries no other diffusion
XCSP CMFB OUTP cap_cmim w={{ '%g' % sense_w }}u l={{ '%g' % sense_w }}u m=1
XCSN CMFB OUTN cap_cmim w={{ '%g' % sense_w }}u l={{ '%g' % sense_w }}u m=1

* ==== refresh capacitors ==============================================
* VCM - VCMFB on phi1, across sense on phi2. The plates on the control
* side open first, on phi1e, so the charge left by the VCM side's gates
* cannot reach the stored voltage; with both on phi1 the output common
* mode sat 8 mV low at tt. The gates are drawn small for the same charge.
XCRP TOPP BOTP cap_cmim w={{ '%g' % refresh_w }}u l={{ '%g' % refresh_w }}u m=1
XCRN TOPN BOTN cap_cmim w={{ '%g' % refresh_w }}u l={{ '%g' % refresh_w }}u m=1
{{ gate("SRTP", "TOPP", "VCMFB", "PHI1E") }}
{{ gate("SRBP", "BOTP", "VCM", "PHI1") }}
{{ gate("SRTN", "TOPN", "VCMFB", "PHI1E") }}
{{ gate("SRBN", "BOTN", "VCM", "PHI1") }}
{{ gate("SSTP", "TOPP", "CMFB", "PHI2") }}
{{ gate("SSBP", "BOTP", "OUTP", "PHI2") }}
{{ gate("SSTN", "TOPN", "CMFB", "PHI2") }}
{{ gate("SSBN", "BOTN", "OUTN", "PHI2") }}
.ends sc_cmfb
