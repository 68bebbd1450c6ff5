{#- ----------------------------------------------------------------------
    cap.sp.j2  coupling capacitance between every cap_array port
    ---------------------------------------------------------------------- #}
{%- import "couplings.sp.j2" as couplings -%}
* cap_array coupling bench, one array copy a driven port
.include {{ header }}
.include {{ netlist }}
{{ couplings.copies("k", cell, ports, driven) }}

* ==== analysis ========================================================
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
{{ couplings.measures("k", ports, driven, frequency) }}
quit
.endc
.end
