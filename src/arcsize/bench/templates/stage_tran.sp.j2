{#- ----------------------------------------------------------------------
    stage_tran.sp.j2  clocked conversions of residue_stage
    ---------------------------------------------------------------------- #}
{%- macro pwl(points) -%}
pwl(
{%- for time, value in points %}
+ {{ '%.6g' % time }}n {{ '%.6g' % value }}
{%- endfor %}
+ )
{%- endmacro -%}
* {{ title }}
.include {{ header }}
.include {{ netlist }}

* ==== supply, references and bias =====================================
.param reference_ac=0 inject_ac=0
vdd    vdd    0      {{ vdd }}
ibias  vdd    ibias  {{ ibias_ua }}u
vcm    vcm    0      {{ vcm }}
vrefp  vrefp  0      dc {{ vrefp }} ac {reference_ac/2}
vrefn  vrefn  0      dc {{ vrefn }} ac {reference_ac/2} 180
vforce force  0      {{ force }}

* ==== input and forced digit ==========================================
vinp   vinp   0      {{ pwl(inputs.p) }}
vinn   vinn   0      {{ pwl(inputs.n) }}
vdigit dforce 0      dc {{ static.dforce }} {{ pwl(digits) }}

* ==== clock phases ====================================================
* DC values hold phi2 for the small-signal set-up; tran starts in phi1
{%- for name, points in phases.items() %}
v{{ name }} {{ name }} 0 dc {{ static[name] }} {{ pwl(points) }}
{%- endfor %}

xdut   vdd 0 vinp vinn voutp voutn vrefp vrefn vcm ibias phi1 phi1b phi1e phi1eb phi2 phi2b force dforce d residue_stage

* ==== next stage ======================================================
cloadp voutp  0      {{ load_ff }}f
cloadn voutn  0      {{ load_ff }}f
{%- if loop %}

* ==== holds of the capacitor-only nets ================================
* Noiseless 1 TOhm to each settled value; their 2 s time constant
* leaves the transient alone. Values are offsets in mV, as ngspice
* passes six digits.
.param hold_sump_mv=0 hold_sumn_mv=0 hold_cmfb_mv=0
vholdsp holdsp 0      {{ '{' }}{{ vcm }} + hold_sump_mv/1000{{ '}' }}
vholdsn holdsn 0      {{ '{' }}{{ vcm }} + hold_sumn_mv/1000{{ '}' }}
vholdcm holdcm 0      {{ '{' }}{{ cmfb_start }} + hold_cmfb_mv/1000{{ '}' }}
rholdsp xdut.sump holdsp 1e12 noisy=0
rholdsn xdut.sumn holdsn 1e12 noisy=0
rholdcm xdut.cmfb holdcm 1e12 noisy=0

* ==== output current for the feedback factor ==========================
iinjp  0      voutp  dc 0 ac {inject_ac/2}
iinjn  0      voutn  dc 0 ac {inject_ac/2} 180
{%- endif %}

* ==== settled start ===================================================
* no uic: the operating point is solved with these nodes held
.ic v(xdut.sump)={{ vcm }} v(xdut.sumn)={{ vcm }} v(voutp)={{ vcm }} v(voutn)={{ vcm }}
.ic v(xdut.cmfb)={{ cmfb_start }}
.option itl1=1000 gmin=1e-15 {{ options }}

.control
set num_threads=1
set noaskquit
tran {{ print_ns }}n {{ stop_ns }}n 0 {{ max_step_ns }}n
let output = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn)) / 2
let supply = -i(vdd)
let summing = v(xdut.sump) - v(xdut.sumn)
set wr_singlescale
wrdata {{ wave }} output common supply summing v(d) v(xdut.cmfb) v(xdut.vcmfb)
let points = length(output)
echo "points = $&points"
{%- if loop %}

* ==== small-signal set-up at the held point ===========================
meas tran held_sump find v(xdut.sump) at={{ hold_at_ns }}n
meas tran held_sumn find v(xdut.sumn) at={{ hold_at_ns }}n
meas tran held_cmfb find v(xdut.cmfb) at={{ hold_at_ns }}n
let offset_sump = (held_sump - {{ vcm }}) * 1000
let offset_sumn = (held_sumn - {{ vcm }}) * 1000
let offset_cmfb = (held_cmfb - {{ cmfb_start }}) * 1000
alterparam hold_sump_mv = $&offset_sump
alterparam hold_sumn_mv = $&offset_sumn
alterparam hold_cmfb_mv = $&offset_cmfb
alterparam reference_ac = 1
reset
op
let held_output = v(voutp) - v(voutn)
echo "held_output_v = $&held_output"
{%- for device in saturated %}
let vds_{{ device.name }} = @n.xdut.xota.{{ device.instance }}.{{ device.model }}[vds]
let vdss_{{ device.name }} = @n.xdut.xota.{{ device.instance }}.{{ device.model }}[vdss]
echo "vds_{{ device.name }} = $&vds_{{ device.name }}"
echo "vdss_{{ device.name }} = $&vdss_{{ device.name }}"
{%- endfor %}
ac lin 1 {{ ac_hz }} {{ ac_hz }}
let gain_ac = mag((v(voutp) - v(voutn)) / (v(xdut.sump) - v(xdut.sumn)))
let gain_phase = 180 / pi * ph((v(voutp) - v(voutn)) / (v(xdut.sumn) - v(xdut.sump)))
echo "a0_ac = $&gain_ac"
echo "a0_ac_phase_deg = $&gain_phase"
alterparam reference_ac = 0
alterparam inject_ac = 1e-6
reset
ac lin 1 {{ ac_hz }} {{ ac_hz }}
let beta_ac = mag((v(xdut.sump) - v(xdut.sumn)) / (v(voutp) - v(voutn)))
echo "beta_ac = $&beta_ac"
{%- endif %}
quit
.endc
.end
