{#- ----------------------------------------------------------------------
    bias.spice.j2  CMFB reference from a half-OTA replica
    ---------------------------------------------------------------------- #}
{%- macro dev(name, d, g, s, b, group) -%}
{%- set p = devices[group] -%}
{%- set model = 'sg13_hv_nmos' if p.kind == 'nmos' else 'sg13_hv_pmos' -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- endmacro %}
.subckt bias VDD VSS IBIAS VBN VCM VCMFB

* ==== copies of the fc_ota bias =======================================
* same devices on the same IBIAS gate, so VBP, VCP and VCN match
{{ dev("MB1", "VBP", "IBIAS", "VSS", "VSS", "bias_pmirror") }}
{{ dev("MB2", "VBP", "VBP", "VDD", "VDD", "bias_pdiode") }}
{{ dev("MB5", "VCP", "IBIAS", "VSS", "VSS", "bias_vcp_sink") }}
{{ dev("MB6", "VCP", "VCP", "VDD", "VDD", "bias_vcp") }}
{{ dev("MB7", "VCN", "VBP", "VDD", "VDD", "bias_vcn_src") }}
{{ dev("MB8", "VCN", "VCN", "VSS", "VSS", "bias_vcn") }}

* ==== half-OTA replica ================================================
* input at VCM on half the tail, as one side at balance
{{ dev("MR0", "TAIL", "IBIAS", "VSS", "VSS", "tail_half") }}
{{ dev("MR1", "FOLD", "VCM", "TAIL", "VSS", "input") }}
{{ dev("MRP", "FOLD", "VBP", "VDD", "VDD", "source") }}
{{ dev("MRPC", "VCMFB", "VCP", "FOLD", "VDD", "pcascode") }}
{{ dev("MRNC", "VCMFB", "VCN", "SRC", "VSS", "ncascode") }}
{{ dev("MRN", "SRC", "VBN", "VSS", "VSS", "sink") }}
* control half closed on its own output: VCMFB balances the branch
{{ dev("MRNC2", "SRC", "VCMFB", "VSS", "VSS", "sink_cmfb") }}
.ends bias
