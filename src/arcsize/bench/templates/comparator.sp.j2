{#- ----------------------------------------------------------------------
    comparator.sp.j2  latch_comparator threshold, decision time and mux
    ---------------------------------------------------------------------- #}
{%- macro trial(label, value, preset, stop) -%}
alter vtrial dc = {{ value }}
alter vpreset dc = {{ preset }}
tran {{ print_ns }}n {{ stop }}n 0 {{ max_step_ns }}n
meas tran level find v(d) at={{ read_ns }}n
echo "{{ label }}_input_v = {{ value }}"
echo "{{ label }}_level_v = $&level"
{{ keep() }}
{%- endmacro -%}
{#- carry the reading to the const plot, where the search vectors live -#}
{%- macro keep() -%}
set reading = "$&level"
setplot const
destroy all
let level = $reading
{%- endmacro -%}
* comparator.sp  latch_comparator threshold, decision time and mux
.include {{ header }}
.include {{ netlist }}

* ==== supply, clocks and controls =====================================
vdd     vdd     0       {{ vdd }}
* PHI1B evaluates a preset decision first, then the trial at the stage edge
vphi1b  phi1b   0       pwl(0 0 {{ preset_rise[0] }}n 0 {{ preset_rise[1] }}n {{ vdd }} {{ preset_fall[0] }}n {{ vdd }} {{ preset_fall[1] }}n 0 {{ edge[0] }}n 0 {{ edge[1] }}n {{ vdd }})
vphi2   phi2    0       pwl(0 0 {{ phi2_rise[0] }}n 0 {{ phi2_rise[1] }}n {{ vdd }} {{ phi2_fall[0] }}n {{ vdd }} {{ phi2_fall[1] }}n 0)
vforce  force   0       dc 0
vdforce dforce  0       dc 0

* ==== input ===========================================================
* differential preset level until {{ window_ns }} ns, the trial level after
vtrial  trial   0       dc 0
vpreset preset  0       dc 0
vwindow window  0       pwl(0 1 {{ window_ns }}n 1 {{ window_end_ns }}n 0)
binp    inp     0       v = {{ vcm }} + (v(preset)*v(window) + v(trial)*(1 - v(window)))/2
binn    inn     0       v = {{ vcm }} - (v(preset)*v(window) + v(trial)*(1 - v(window)))/2

xdut vdd 0 inp inn phi1b phi2 force dforce d select1 select1b select0 select0b latch_comparator

* ==== reference-switch load ===========================================
* two reference switches of the stage on each select pair
{%- for select, plate in (("select1", "plate1"), ("select0", "plate0")) %}
{%- for side, reference in (("a", "vrefa"), ("b", "vrefb")) %}
xn{{ select }}{{ side }} {{ reference }} {{ select }} {{ plate }}{{ side }} 0 sg13_hv_nmos w={{ switch.nmos_w }}u l={{ switch.nmos_l }}u ng=1 m={{ switch.units }}
xp{{ select }}{{ side }} {{ reference }} {{ select }}b {{ plate }}{{ side }} vdd sg13_hv_pmos w={{ switch.pmos_w }}u l={{ switch.pmos_l }}u ng=1 m={{ switch.units }}
c{{ plate }}{{ side }} {{ plate }}{{ side }} 0 {{ plate_pf }}p
{%- endfor %}
{%- endfor %}
vrefa   vrefa   0       {{ vcm + vref / 2 }}
vrefb   vrefb   0       {{ vcm - vref / 2 }}

* tighten reltol: at the default a trial within about 25 uV of a mismatch
* sample's threshold stopped on a too-small time step at the tail node
.option reltol=1e-4

.control
set num_threads=1
set noaskquit
set wr_singlescale

* ==== bracket =========================================================
{{ trial("low", -bracket_v, preset_v, read_stop_ns) }}
{{ trial("high", bracket_v, -preset_v, read_stop_ns) }}

* ==== bisection =======================================================
* a decision of 1 puts the threshold below the trial
let low = {{ -bracket_v }}
let high = {{ bracket_v }}
{%- for step in range(steps) %}
let x = (low + high) / 2
if x > 0
  alter vpreset dc = {{ -preset_v }}
else
  alter vpreset dc = {{ preset_v }}
end
alter vtrial dc = $&x
tran {{ print_ns }}n {{ read_stop_ns }}n 0 {{ max_step_ns }}n
meas tran level find v(d) at={{ read_ns }}n
{{ keep() }}
echo "step{{ step }}_input_v = $&x"
echo "step{{ step }}_level_v = $&level"
if level > {{ vdd / 2 }}
  let high = x
else
  let low = x
end
{%- endfor %}
let threshold = (low + high) / 2

* ==== decision at the overdrive, with the switch drive ================
{%- for sign, name in ((1, "rise"), (-1, "fall")) %}
let x = threshold + {{ sign * overdrive_v }}
alter vtrial dc = $&x
alter vpreset dc = {{ -sign * preset_v }}
tran {{ print_ns }}n {{ wave_stop_ns }}n 0 {{ max_step_ns }}n
echo "{{ name }}_input_v = $&x"
wrdata {{ waves[name] }} v(phi1b) v(phi2) v(d) v(select1) v(select1b) v(select0) v(select0b)
let points = length(time)
echo "{{ name }}_points = $&points"
setplot const
destroy all
{%- endfor %}

* ==== forced digit ====================================================
alter vforce dc = {{ vdd }}
{%- for digit in (0, 1) %}
alter vdforce dc = {{ digit * vdd }}
{{ trial("forced" ~ digit ~ "_up", bracket_v, -preset_v, read_stop_ns) }}
{{ trial("forced" ~ digit ~ "_down", -bracket_v, preset_v, read_stop_ns) }}
{%- endfor %}
quit
.endc
.end
