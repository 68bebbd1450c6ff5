{#- ----------------------------------------------------------------------
    couplings.sp.j2  array copies that give every port coupling
    ---------------------------------------------------------------------- #}
{#- one copy of the array for each driven port; every port has its own
    source, so the current in each gives one coupling #}
{% macro copies(prefix, cell, ports, driven) -%}
{% for port in driven %}
{{ ("* ==== %s driven, every other port held " % port).ljust(72, "=") }}
X{{ prefix }}{{ port }} {% for other in ports %}{{ prefix }}{{ port }}_{{ other }} {% endfor %}{{ cell }}
{% for other in ports -%}
V{{ prefix }}{{ port }}_{{ other }} {{ prefix }}{{ port }}_{{ other }} 0 DC 0 AC {{ 1 if other == port else 0 }}
{% endfor %}
{%- endfor %}
{%- endmacro %}

{#- control lines, after an ac analysis at one frequency #}
{% macro measures(prefix, ports, driven, frequency) -%}
{% for port in driven %}{% for other in ports -%}
{% set name = "c_%s_%s" % (port | lower, other | lower) -%}
let {{ name }} = mag(i(v{{ prefix }}{{ port }}_{{ other }})) / (2 * pi * {{ frequency }}) * 1e15
echo "{{ name }} = $&{{ name }}"
{% endfor %}{% endfor %}
{%- endmacro %}
