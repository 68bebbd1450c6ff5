* ----------------------------------------------------------------------
* ota_loop.sp  fc_ota loop copies for the phase-margin check
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}

vdd    vdd   0     {{ vdd }}

* ==== bench copy at the bench load ====================================
ibiasb vdd   bibias {{ ibias_ua }}u
xbench {{ bench_dut }} fc_ota
bcmfbb bcmfb 0     v = v(bvbn) + {{ cmfb_gain }}*((v(boutp)+v(boutn))/2 - {{ vcm }})
lfbbp  boutn binp  1e9
lfbbn  boutp binn  1e9
cinbp  binp  bacp  1
cinbn  binn  bacn  1
vacbp  bacp  0     dc 0 ac 1
vacbn  bacn  0     dc 0
cloadbp boutp 0    {{ load_pf }}p
cloadbn boutn 0    {{ load_pf }}p

* ==== stress copy, loaded by the amplify network ======================
ibiass vdd   sibias {{ ibias_ua }}u
xstress {{ stress_dut }} fc_ota
bcmfbs scmfb 0     v = v(svbn) + {{ cmfb_gain }}*((v(soutp)+v(soutn))/2 - {{ vcm }})
lfbsp  soutn sinp  1e9
lfbsn  soutp sinn  1e9
cinsp  sinp  sacp  1
cinsn  sinn  sacn  1
vacsp  sacp  0     dc 0 ac 1
vacsn  sacn  0     dc 0
{%- if stress_load_pf > 0 %}
cloadsp soutp 0    {{ stress_load_pf }}p
cloadsn soutn 0    {{ stress_load_pf }}p
{%- endif %}

* ==== replica network and OTA input ===================================
* the network's load on the stress copy and its feedback factor; the
* replica outputs sit on large caps, so that its input sees the small
* output swing of a closed loop rather than the open-loop Miller gain
xnetwork {{ replica_array }} cap_array
vc2    rc2   0     {{ vcm }}
ibiasr vdd   ribias {{ ibias_ua }}u
xreplica {{ replica_dut }} fc_ota
bcmfbr rcmfb 0     v = v(rvbn) + {{ cmfb_gain }}*((v(routp)+v(routn))/2 - {{ vcm }})
rholdp rinp  rcm   1e12
rholdn rinn  rcm   1e12
vrcm   rcm   0     {{ vcm }}
choldp routp 0     {{ replica_hold_pf }}p
choldn routn 0     {{ replica_hold_pf }}p

.nodeset v(binp)={{ vcm }} v(binn)={{ vcm }} v(boutp)={{ vcm }} v(boutn)={{ vcm }}
.nodeset v(sinp)={{ vcm }} v(sinn)={{ vcm }} v(soutp)={{ vcm }} v(soutn)={{ vcm }}
.nodeset v(rinp)={{ vcm }} v(rinn)={{ vcm }} v(routp)={{ vcm }} v(routn)={{ vcm }}
.nodeset v(bibias)={{ diode_guess_v }} v(bvbn)={{ diode_guess_v }} v(bcmfb)={{ diode_guess_v }}
.nodeset v(sibias)={{ diode_guess_v }} v(svbn)={{ diode_guess_v }} v(scmfb)={{ diode_guess_v }}
.nodeset v(ribias)={{ diode_guess_v }} v(rvbn)={{ diode_guess_v }} v(rcmfb)={{ diode_guess_v }}
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set noaskquit
op
ac dec {{ points_per_decade }} 1 {{ stop_hz }}

* ==== feedback factor =================================================
let ratio = mag((v(rinn)-v(rinp))/(v(soutp)-v(soutn)))
meas ac beta_read find ratio at={{ beta_hz }}
echo "beta = $&beta_read"
let loop_db = -db(beta_read)

* ==== phase at the loop crossing, as the ota bench ====================
{%- for copy, prefix in (("bench", "b"), ("stress", "s")) %}
let gain = ({{ "v(%soutp)-v(%soutn)" % (prefix, prefix) }})/({{ "v(%sinp)-v(%sinn)" % (prefix, prefix) }})
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
meas ac {{ copy }}_crossing when gaindb=loop_db cross=1
meas ac {{ copy }}_phase find phase at={{ copy }}_crossing
echo "{{ copy }}_loop_hz = $&{{ copy }}_crossing"
echo "{{ copy }}_phase_deg = $&{{ copy }}_phase"
{%- endfor %}
.endc
.end
