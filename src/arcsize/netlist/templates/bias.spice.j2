{#- ----------------------------------------------------------------------
    bias.spice.j2  VBP copy for the CMFB follower
    ---------------------------------------------------------------------- #}
{%- macro dev(name, d, g, s, b, group) -%}
{%- set p = devices[group] -%}
{%- set model = 'sg13_hv_nmos' if p.kind == 'nmos' else 'sg13_hv_pmos' -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- endmacro %}
.subckt bias VDD VSS IBIAS VBP

* ==== copy of the fc_ota VBP mirror ===================================
* same devices on the same IBIAS gate, so VBP matches fc_ota's
{{ dev("MB1", "VBP", "IBIAS", "VSS", "VSS", "bias_pmirror") }}
{{ dev("MB2", "VBP", "VBP", "VDD", "VDD", "bias_pdiode") }}
.ends bias
