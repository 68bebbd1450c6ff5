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
* A 1e12 H choke from each net to its settled value: a short at DC,
* 6e14 Ohm at the 100 Hz of the AC set-up, noiseless. The summing nodes
* keep their settled common mode, and their difference and the CMFB node
* follow the outputs less the settled shift, so that both loops stay
* closed at DC. Through the plan's 1 TOhm, pA of leakage moved the CMFB
* node 0.6 V off its hold at ff_bcs and the operating point either
* failed or found the N cascode at 46 mV. Values are in mV, as ngspice
* passes six digits. The defaults agree with the .ic of the transient.
.param hold_common_mv=0 shift_difference_mv=0 shift_cmfb_mv={{ (vcm - cmfb_start) * 1000 }}
bholdsp holdsp 0 v = {{ vcm }} + hold_common_mv/1000 + (v(voutp) - v(voutn) - shift_difference_mv/1000)/2
bholdsn holdsn 0 v = {{ vcm }} + hold_common_mv/1000 - (v(voutp) - v(voutn) - shift_difference_mv/1000)/2
bholdcm holdcm 0 v = (v(voutp) + v(voutn))/2 - shift_cmfb_mv/1000
* Open the chokes through hold_ohm for the transient, close them for the
* held point. A choke carries its operating-point current through the
* whole transient; on a faster design 1.9 uA from the start in the CMFB
* node's choke ran the common mode to 3.0 V.
.param hold_ohm={{ hold_open }}
rholdsp holdsp holdspr {hold_ohm} noisy=0
rholdsn holdsn holdsnr {hold_ohm} noisy=0
rholdcm holdcm holdcmr {hold_ohm} noisy=0
lholdsp xdut.sump holdspr 1e12
lholdsn xdut.sumn holdsnr 1e12
lholdcm xdut.cmfb holdcmr 1e12

* ==== starting point of the held operating point ======================
{%- for item in nodesets %}
.param nodeset{{ item.index }}={{ item.guess }}
.nodeset v({{ item.node }})={nodeset{{ item.index }}}
{%- endfor %}

* ==== output current for the feedback factor ==========================
iinjp  0      voutp  dc 0 ac {inject_ac/2}
iinjn  0      voutn  dc 0 ac {inject_ac/2} 180
{%- endif %}

* ==== settled start ===================================================
* no uic: the operating point is solved with these nodes held
.ic v(xdut.sump)={{ vcm }} v(xdut.sumn)={{ vcm }} v(voutp)={{ vcm }} v(voutn)={{ vcm }}
* HOLD floats until the first phi2
.ic v(xdut.cmfb)={{ cmfb_start }} v(xdut.xcmfb.hold)={{ cmfb_start }}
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
{%- for choke in ("sp", "sn", "cm") %}
let hold_{{ choke }} = vecmax(abs(lhold{{ choke }}#branch))
echo "hold_{{ choke }}_a = $&hold_{{ choke }}"
{%- endfor %}

* ==== small-signal set-up at the held point ===========================
let held_common = (v(xdut.sump) + v(xdut.sumn)) / 2 - {{ vcm }}
let held_difference = v(voutp) - v(voutn) - v(xdut.sump) + v(xdut.sumn)
let held_control = (v(voutp) + v(voutn)) / 2 - v(xdut.cmfb)
let held_output = v(voutp) - v(voutn)
let held_output_common = (v(voutp) + v(voutn)) / 2
meas tran settled_common find held_common at={{ hold_at_ns }}n
meas tran settled_difference find held_difference at={{ hold_at_ns }}n
meas tran settled_control find held_control at={{ hold_at_ns }}n
meas tran settled_output find held_output at={{ hold_at_ns }}n
meas tran settled_output_common find held_output_common at={{ hold_at_ns }}n
{%- for item in nodesets %}
meas tran settled{{ item.index }} find v({{ item.node }}) at={{ hold_at_ns }}n
alterparam nodeset{{ item.index }} = $&settled{{ item.index }}
{%- endfor %}
setplot const
let common_mv = tran1.settled_common * 1000
let difference_mv = tran1.settled_difference * 1000
let control_mv = tran1.settled_control * 1000
let target_common = tran1.settled_common + {{ vcm }}
let target_output = tran1.settled_output
let target_output_common = tran1.settled_output_common
alterparam reference_ac = 1

alterparam hold_common_mv = $&const.common_mv
alterparam shift_difference_mv = $&const.difference_mv
alterparam shift_cmfb_mv = $&const.control_mv
alterparam hold_ohm = {{ hold_closed }}
reset
op
let miss_output = v(voutp) - v(voutn) - const.target_output
let miss_output_common = (v(voutp) + v(voutn)) / 2 - const.target_output_common
let miss_common = (v(xdut.sump) + v(xdut.sumn)) / 2 - const.target_common
echo "miss_output_v = $&miss_output"
echo "miss_output_common_v = $&miss_output_common"
echo "miss_summing_common_v = $&miss_common"
let held_output = v(voutp) - v(voutn)
let held_summing = v(xdut.sump) - v(xdut.sumn)
echo "held_output_v = $&held_output"
echo "held_summing_v = $&held_summing"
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
