* ----------------------------------------------------------------------
* ota_step.sp  fc_ota small step in the amplify network
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}

* ==== supply and bias =================================================
vdd    vdd   0     {{ vdd }}
ibias  vdd   ibias {{ ibias_ua }}u

xdut {{ dut }} fc_ota

* ==== bench CMFB, ideal error amplifier ===============================
bcmfb  cmfb  0     v = v(vbn) + {{ cmfb_gain }}*((v(outp)+v(outn))/2 - {{ vcm }})

* ==== amplify network from cap_array ==================================
* summing nodes held at VCM through 1 TOhm, a time constant of seconds
xnetwork {{ network }} cap_array
rholdp inp   vcmhold 1e12
rholdn inn   vcmhold 1e12
vcmhold vcmhold 0  {{ vcm }}
vstepp stepp 0     pulse({{ vcm }} {{ vcm + step_v / 2 }} {{ step_at_ns }}n {{ step_edge_ps }}p {{ step_edge_ps }}p 1 2)
vstepn stepn 0     pulse({{ vcm }} {{ vcm - step_v / 2 }} {{ step_at_ns }}n {{ step_edge_ps }}p {{ step_edge_ps }}p 1 2)
{%- if stress_load_pf > 0 %}
cloadp outp  0     {{ stress_load_pf }}p
cloadn outn  0     {{ stress_load_pf }}p
{%- endif %}

.nodeset v(inp)={{ vcm }} v(inn)={{ vcm }} v(outp)={{ vcm }} v(outn)={{ vcm }}
.nodeset v(ibias)={{ diode_guess_v }} v(vbn)={{ diode_guess_v }} v(cmfb)={{ diode_guess_v }}
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set noaskquit

* ==== step ============================================================
tran {{ print_ps }}p {{ stop_ns }}n
let output = v(outp)-v(outn)
meas tran start_level find output at={{ step_at_ns / 2 }}n
meas tran late_level find output at={{ late_ns }}n
meas tran end_level find output at={{ stop_ns }}n
meas tran highest_level max output from={{ step_at_ns }}n to={{ stop_ns }}n
meas tran lowest_level min output from={{ step_at_ns }}n to={{ stop_ns }}n
echo "step_start = $&start_level"
echo "step_late = $&late_level"
echo "step_end = $&end_level"
echo "step_highest = $&highest_level"
echo "step_lowest = $&lowest_level"
.endc
.end
