{#- ----------------------------------------------------------------------
    fc_ota.spice.j2  folded-cascode OTA with bias and CMFB input
    ---------------------------------------------------------------------- #}
{%- macro dev(name, d, g, s, b, group) -%}
{%- set p = devices[group] -%}
{%- set model = 'sg13_hv_nmos' if p.kind == 'nmos' else 'sg13_hv_pmos' -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- endmacro %}
.subckt fc_ota VDD VSS IBIAS INP INN OUTP OUTN CMFB VBN

* ==== input pair and tail =============================================
{{ dev('M1', 'FOLDN', 'INP', 'TAIL', 'VSS', 'input') }}
{{ dev('M2', 'FOLDP', 'INN', 'TAIL', 'VSS', 'input') }}
{{ dev('M0', 'TAIL', 'IBIAS', 'VSS', 'VSS', 'tail') }}

* ==== PMOS sources and cascodes =======================================
{{ dev('MP1', 'FOLDN', 'VBP', 'VDD', 'VDD', 'source') }}
{{ dev('MP2', 'FOLDP', 'VBP', 'VDD', 'VDD', 'source') }}
{{ dev('MPC1', 'OUTN', 'VCP', 'FOLDN', 'VDD', 'pcascode') }}
{{ dev('MPC2', 'OUTP', 'VCP', 'FOLDP', 'VDD', 'pcascode') }}

* ==== NMOS cascodes and sinks =========================================
{{ dev('MNC1', 'OUTN', 'VCN', 'SRCN', 'VSS', 'ncascode') }}
{{ dev('MNC2', 'OUTP', 'VCN', 'SRCP', 'VSS', 'ncascode') }}
{{ dev('MN1', 'SRCN', 'VBN', 'VSS', 'VSS', 'sink') }}
{{ dev('MN2', 'SRCP', 'VBN', 'VSS', 'VSS', 'sink') }}
{{ dev('MN1C', 'SRCN', 'CMFB', 'VSS', 'VSS', 'sink_cmfb') }}
{{ dev('MN2C', 'SRCP', 'CMFB', 'VSS', 'VSS', 'sink_cmfb') }}

* ==== bias from IBIAS =================================================
* tail reference diode
{{ dev('MB0', 'IBIAS', 'IBIAS', 'VSS', 'VSS', 'bias_tail') }}
* PMOS source bias
{{ dev('MB1', 'VBP', 'IBIAS', 'VSS', 'VSS', 'bias_pmirror') }}
{{ dev('MB2', 'VBP', 'VBP', 'VDD', 'VDD', 'bias_pdiode') }}
* sink bias, also the CMFB reference
{{ dev('MB3', 'VBN', 'VBP', 'VDD', 'VDD', 'bias_nmirror') }}
{{ dev('MB4', 'VBN', 'VBN', 'VSS', 'VSS', 'bias_ndiode') }}
* PMOS cascode bias
{{ dev('MB5', 'VCP', 'IBIAS', 'VSS', 'VSS', 'bias_vcp_sink') }}
{{ dev('MB6', 'VCP', 'VCP', 'VDD', 'VDD', 'bias_vcp') }}
* NMOS cascode bias
{{ dev('MB7', 'VCN', 'VBP', 'VDD', 'VDD', 'bias_vcn_src') }}
{{ dev('MB8', 'VCN', 'VCN', 'VSS', 'VSS', 'bias_vcn') }}
.ends fc_ota
