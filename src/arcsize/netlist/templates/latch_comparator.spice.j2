{#- ----------------------------------------------------------------------
    latch_comparator.spice.j2  StrongARM comparator, digit mux, switch drive
    ---------------------------------------------------------------------- #}
{%- macro dev(name, d, g, s, group) -%}
{%- set p = devices[group] -%}
{%- if p.kind == 'nmos' -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VSS sg13_hv_nmos w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- else -%}
X{{ name }} {{ d }} {{ g }} {{ s }} VDD sg13_hv_pmos w={{ '%g' % p.w }}u l={{ '%g' % p.l }}u ng={{ p.ng }} m=1
{%- endif -%}
{%- endmacro %}
{%- macro inverter(name, a, y, n, p) -%}
{{ dev(name ~ 'N', y, a, 'VSS', n) }}
{{ dev(name ~ 'P', y, a, 'VDD', p) }}
{%- endmacro %}
{%- macro nand(name, a, b, y, n, p) -%}
{{ dev(name ~ 'NA', y, a, name ~ '_S', n) }}
{{ dev(name ~ 'NB', name ~ '_S', b, 'VSS', n) }}
{{ dev(name ~ 'PA', y, a, 'VDD', p) }}
{{ dev(name ~ 'PB', y, b, 'VDD', p) }}
{%- endmacro %}
.subckt latch_comparator VDD VSS INP INN PHI1B PHI2 FORCE DFORCE D SELECT1 SELECT1B SELECT0 SELECT0B

* ==== StrongARM latch =================================================
* LATN falls when INP is above INN
{{ dev('M0', 'TAIL', 'PHI1B', 'VSS', 'tail') }}
{{ dev('M1', 'XP', 'INP', 'TAIL', 'input') }}
{{ dev('M2', 'XN', 'INN', 'TAIL', 'input') }}
{{ dev('M3', 'LATN', 'LATP', 'XP', 'latch_n') }}
{{ dev('M4', 'LATP', 'LATN', 'XN', 'latch_n') }}
{{ dev('M5', 'LATN', 'LATP', 'VDD', 'latch_p') }}
{{ dev('M6', 'LATP', 'LATN', 'VDD', 'latch_p') }}

* reset while PHI1B is low
{{ dev('MR1', 'LATN', 'PHI1B', 'VDD', 'reset') }}
{{ dev('MR2', 'LATP', 'PHI1B', 'VDD', 'reset') }}
{{ dev('MR3', 'XP', 'PHI1B', 'VDD', 'reset') }}
{{ dev('MR4', 'XN', 'PHI1B', 'VDD', 'reset') }}

* ==== buffers =========================================================
* equal loads on LATN and LATP whatever the SR latch holds; a NAND
* input straight on the latch loads the side its state turns on and
* gave 21 mV of hysteresis
{{ inverter('B1', 'LATN', 'SETB', 'buffer_n', 'buffer_p') }}
{{ inverter('B2', 'SETB', 'SET', 'buffer_n', 'buffer_p') }}
{{ inverter('B3', 'LATP', 'CLEARB', 'buffer_n', 'buffer_p') }}
{{ inverter('B4', 'CLEARB', 'CLEAR', 'buffer_n', 'buffer_p') }}

* ==== SR latch ========================================================
* set by LATN low, cleared by LATP low, holds while both are high
{{ nand('S1', 'SET', 'DECISIONB', 'DECISION', 'sr_n', 'sr_p') }}
{{ nand('S2', 'CLEAR', 'DECISION', 'DECISIONB', 'sr_n', 'sr_p') }}

* ==== forced-digit mux ================================================
{{ inverter('F0', 'FORCE', 'FORCEB', 'logic_n', 'logic_p') }}
{{ nand('F1', 'FORCE', 'DFORCE', 'FORCED', 'logic_n', 'logic_p') }}
{{ nand('F2', 'FORCEB', 'DECISION', 'LATCHED', 'logic_n', 'logic_p') }}
{{ nand('F3', 'FORCED', 'LATCHED', 'D', 'mux_n', 'mux_p') }}
{{ inverter('F4', 'D', 'DB', 'logic_n', 'logic_p') }}

* ==== switch drive ====================================================
* SELECT1 is PHI2 and D, SELECT0 is PHI2 and not D
{{ nand('G1', 'PHI2', 'D', 'GATE1', 'gate_n', 'gate_p') }}
{{ inverter('P1', 'GATE1', 'PRE1', 'pre_n', 'pre_p') }}
{{ inverter('D1', 'GATE1', 'SELECT1', 'driver_n', 'driver_p') }}
{{ inverter('D1B', 'PRE1', 'SELECT1B', 'driver_n', 'driver_p') }}
{{ nand('G0', 'PHI2', 'DB', 'GATE0', 'gate_n', 'gate_p') }}
{{ inverter('P0', 'GATE0', 'PRE0', 'pre_n', 'pre_p') }}
{{ inverter('D0', 'GATE0', 'SELECT0', 'driver_n', 'driver_p') }}
{{ inverter('D0B', 'PRE0', 'SELECT0B', 'driver_n', 'driver_p') }}
.ends latch_comparator
