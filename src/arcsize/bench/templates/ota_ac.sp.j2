* ----------------------------------------------------------------------
* ota_ac.sp  fc_ota open loop, swing, noise and supply
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}

* ==== supply and bias =================================================
vdd    vdd   0     {{ vdd }}
ibias  vdd   ibias {{ ibias_ua }}u

xdut vdd 0 ibias inp inn outp outn cmfb vbn fc_ota

* ==== bench CMFB, ideal error amplifier ===============================
bcmfb  cmfb  0     v = v(vbn) + {{ cmfb_gain }}*((v(outp)+v(outn))/2 - {{ vcm }})

* ==== DC-closed, AC-open feedback =====================================
* outputs return to the opposite inputs through 1 GH, so the DC point
* settles at VCM while AC above 1 Hz sees the open loop; level forces
* the differential output
.param level = 0
lfbp   outn  fbp   1e9
vswp   fbp   inp   dc {-level/2}
lfbn   outp  fbn   1e9
vswn   fbn   inn   dc {level/2}
cinp   inp   acp   1
cinn   inn   acn   1
vacp   acp   0     dc 0 ac 1
vacn   acn   0     dc 0

* ==== effective load ==================================================
cloadp outp  0     {{ load_pf }}p
cloadn outn  0     {{ load_pf }}p

* ==== amplify-phase copy for closed-loop noise ========================
* C1 in feedback, C2 to ground, summing nodes held at VCM through
* noiseless 1 TOhm so that the integral can start at 1 Hz
xamp vddamp 0 ibias2 sump sumn ampp ampn cmfb2 vbn2 fc_ota
vddamp vddamp 0    {{ vdd }}
ibias2 vddamp ibias2 {{ ibias_ua }}u
bcmfb2 cmfb2 0     v = v(vbn2) + {{ cmfb_gain }}*((v(ampp)+v(ampn))/2 - {{ vcm }})
cfbp   ampp  sumn  {{ c1_ff }}f
cfbn   ampn  sump  {{ c1_ff }}f
cgndp  sump  vacamp {{ c2_ff }}f
cgndn  sumn  0     {{ c2_ff }}f
vacamp vacamp 0    dc 0 ac 1
rholdp sump  vcmamp 1e12 noisy=0
rholdn sumn  vcmamp 1e12 noisy=0
vcmamp vcmamp 0    {{ vcm }}
campp  ampp  0     {{ amp_load_pf }}p
campn  ampn  0     {{ amp_load_pf }}p

* start each operating point at the forced level; without it the
* cold corners fall back to a transient op that the 1 F caps mislead
.nodeset v(inp)={{ vcm }} v(inn)={{ vcm }} v(outp)={ {{ vcm }}+level/2 } v(outn)={ {{ vcm }}-level/2 }
.nodeset v(sump)={{ vcm }} v(sumn)={{ vcm }} v(ampp)={{ vcm }} v(ampn)={{ vcm }}
* bias diodes near threshold plus overdrive; without them ss_cold on
* the extracted netlist fails every operating-point method
.nodeset v(ibias)={{ diode_guess_v }} v(vbn)={{ diode_guess_v }} v(cmfb)={{ diode_guess_v }}
.nodeset v(ibias2)={{ diode_guess_v }} v(vbn2)={{ diode_guess_v }} v(cmfb2)={{ diode_guess_v }}
* cold corners need more operating-point iterations; gmin lowered so
* that it does not pull the 1 TOhm summing-node holds off VCM
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set noaskquit

* ==== operating point and supply ======================================
op
let idd = -i(vdd)
echo "idd_a = $&idd"
let cmfb_offset = v(cmfb) - v(vbn)
echo "cmfb_offset_v = $&cmfb_offset"

* ==== open loop at zero output ========================================
ac dec {{ points_per_decade }} 1 {{ stop_hz }}
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0_db find gaindb at=10
meas ac ugf_hz when gaindb=0 cross=1
meas ac loop_hz when gaindb={{ loop_db }} cross=1
meas ac loop_phase_deg find phase at=loop_hz

* ==== noise at the input ==============================================
{%- for name, frequency in noise_points %}
noise v(outp,outn) vacp lin 1 {{ frequency }} {{ frequency }}
let density = inoise_spectrum
echo "{{ name }} = $&density"
setplot ac1
{%- endfor %}

* ==== closed-loop amplify noise =======================================
{%- for name, start in amp_noise_starts %}
noise v(ampp,ampn) vacamp dec {{ points_per_decade }} {{ start }} {{ stop_hz }} 1
let total = onoise_total
echo "{{ name }} = $&total"
setplot ac1
{%- endfor %}

* ==== gain at the swing ends ==========================================
{%- for level in swing_levels %}
alterparam level = {{ level }}
reset
op
let swing_out = v(outp)-v(outn)
echo "swing{{ loop.index }}_out_v = $&swing_out"
ac lin 1 10 10
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let swing_db = db(gain)
echo "swing{{ loop.index }}_db = $&swing_db"
{%- endfor %}
.endc
.end
