* ----------------------------------------------------------------------
* table.sp  DC sweeps of the hv devices at one corner
* ----------------------------------------------------------------------
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature_c }}

* ==== bias ============================================================
vg     g     0     0
vd     d     0     {{ vds_start }}
vb     b     0     0

* mirror the pmos terminals about ground, VSG = v(g)
egp    gp    0     g     0     -1
edp    dp    0     d     0     -1
ebp    bp    0     b     0     -1

* ==== devices =========================================================
{%- for device in devices %}
{{ device.instance }} {{ device.nodes }} {{ device.cell }} w={{ width_um }}u l={{ device.length_um }}u ng=1
{%- endfor %}

.save v(g) v(d) v(b)
{%- for device in devices %}
+ {{ device.vectors }}
{%- endfor %}

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* ==== sweeps, one a body bias =========================================
{%- for sweep in sweeps %}
alter vb dc = {{ sweep.vb }}
dc vg {{ vgs_start }} {{ vgs_stop }} {{ vgs_step }} vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
wrdata {{ sweep.file }} v(g) v(d) v(b)
{%- for device in devices %}
+ {{ device.vectors }}
{%- endfor %}
destroy all
{%- endfor %}
echo "sweeps_written = {{ sweeps | length }}"
.endc
.end
