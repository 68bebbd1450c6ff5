{#- ----------------------------------------------------------------------
    sc_cmfb.spice.j2  switched-capacitor CMFB with a tracking follower
    ---------------------------------------------------------------------- #}
{%- macro gate(name, a, b, phase, complement=none) -%}
XM{{ name }}N {{ a }} {{ phase }} {{ b }} VSS sg13_hv_nmos w={{ '%g' % nmos_w }}u l={{ '%g' % nmos_l }}u ng=1 m=1
XM{{ name }}P {{ a }} {{ complement or phase ~ 'B' }} {{ b }} VDD sg13_hv_pmos w={{ '%g' % pmos_w }}u l={{ '%g' % pmos_l }}u ng=1 m=1
{%- endmacro %}
{%- macro dev(name, d, g, s, b, group) -%}
{%- set p = devices[group] -%}
{%- set model = 'sg13_hv_nmos' if p.kind == 'nmos' else 'sg13_hv_pmos' -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- endmacro %}
.subckt sc_cmfb OUTP OUTN CMFB VCM VCMFB VBP PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS

* ==== sense capacitors ================================================
* top plates on the control node, which carries no other diffusion
XCSP CMFB OUTP cap_cmim w={{ '%g' % sense_w }}u l={{ '%g' % sense_w }}u m=1
XCSN CMFB OUTN cap_cmim w={{ '%g' % sense_w }}u l={{ '%g' % sense_w }}u m=1

* ==== refresh capacitors ==============================================
* VCMFB - VCM on phi1, across sense on phi2. The plates on the control
* side open first, on phi1e, so the charge left by the VCM side's gates
* cannot reach the stored voltage; with both on phi1 the output common
* mode sat 8 mV low at tt. The gates are drawn small for the same charge.
* Drawn large for matching: their mismatch turns the residue into common
* mode.
XCRP TOPP BOTP cap_cmim w={{ '%g' % refresh_w }}u l={{ '%g' % refresh_w }}u m=1
XCRN TOPN BOTN cap_cmim w={{ '%g' % refresh_w }}u l={{ '%g' % refresh_w }}u m=1
{{ gate("SRTP", "TOPP", "VCMFB", "PHI1E") }}
{{ gate("SRBP", "BOTP", "VCM", "PHI1") }}
{{ gate("SRTN", "TOPN", "VCMFB", "PHI1E") }}
{{ gate("SRBN", "BOTN", "VCM", "PHI1") }}
{{ gate("SSTP", "TOPP", "CMFB", "PHI2") }}
{{ gate("SSBP", "BOTP", "OUTP", "PHI1B", "PHI1") }}
{{ gate("SSTN", "TOPN", "CMFB", "PHI2") }}
{{ gate("SSBN", "BOTN", "OUTN", "PHI1B", "PHI1") }}

* ==== tracking follower ===============================================
* HOLD tracks the control node in phi2 and holds it in phi1, so the
* refresh stores the control voltage the sinks need at the end of the
* amplify step and not a replica's guess.
{{ gate("SH", "CMFB", "HOLD", "PHI2") }}
{{ dev("MAT", "TAIL", "VBP", "VDD", "VDD", "amp_tail") }}
{{ dev("MA1", "MIRROR", "HOLD", "TAIL", "VDD", "amp_pair") }}
{{ dev("MA2", "VCMFB", "VCMFB", "TAIL", "VDD", "amp_pair") }}
{{ dev("MAL1", "MIRROR", "MIRROR", "VSS", "VSS", "amp_load") }}
{{ dev("MAL2", "VCMFB", "MIRROR", "VSS", "VSS", "amp_load") }}
.ends sc_cmfb
