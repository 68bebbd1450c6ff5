{#- ----------------------------------------------------------------------
    cap.sp.j2  coupling capacitance of each cap_array capacitor
    ---------------------------------------------------------------------- #}
* cap_array coupling bench, one array copy a driven bottom plate
.include {{ header }}
.include {{ netlist }}

{% for copy in copies %}
{{ ("* ==== %s driven, %s held " % (copy.driven, copy.summing)).ljust(72, "=") }}
X{{ copy.driven }} {% for port in ports %}{{ copy.driven }}_{{ port }} {% endfor %}{{ cell }}
{% for port in ports -%}
V{{ copy.driven }}_{{ port }} {{ copy.driven }}_{{ port }} 0 DC 0 AC {{ 1 if port == copy.driven else 0 }}
{% endfor %}
{% endfor %}
* ==== analysis ========================================================
.control
set num_threads=1
ac lin 1 {{ frequency }} {{ frequency }}
{% for copy in copies -%}
let {{ copy.figure }} = mag(i(v{{ copy.driven }}_{{ copy.summing }})) / (2 * pi * {{ frequency }}) * 1e15
echo "{{ copy.figure }} = $&{{ copy.figure }}"
{% endfor -%}
quit
.endc
.end
