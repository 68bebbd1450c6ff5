* ----------------------------------------------------------------------
* ota_ac.sp  fc_ota open loop, feedback factor, swing, noise and supply
* ----------------------------------------------------------------------
{%- import "couplings.sp.j2" as couplings %}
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

* ==== array couplings =================================================
{{ couplings.copies("k", "cap_array", ports, driven) }}

* ==== feedback factor copy ============================================
* outputs forced at VCM with a differential AC drive; the summing nodes
* then divide it by the feedback factor, input capacitance included
xbeta vddb 0 ibiasb bgn bgp boutp boutn cmfbb vbnb fc_ota
vddb   vddb  0     {{ vdd }}
ibiasb vddb  ibiasb {{ ibias_ua }}u
bcmfbb cmfbb 0     v = v(vbnb) + {{ cmfb_gain }}*((v(boutp)+v(boutn))/2 - {{ vcm }})
xcapb bsump bsumn boutp bc2 boutn bc2 0 cap_array
vbinp  bsump bgp   0
vbinn  bsumn bgn   0
vboutp boutp 0     dc {{ vcm }} ac 0.5
vboutn boutn 0     dc {{ vcm }} ac 0.5 180
vbc2   bc2   0     dc {{ vcm }}
rbholdp bsump bvcm 1e12 noisy=0
rbholdn bsumn bvcm 1e12 noisy=0
vbvcm  bvcm  0     {{ vcm }}

* ==== amplify-phase copy for closed-loop noise ========================
* C1 in feedback, C2 to the AC source. Hold each summing node through a
* noiseless 1 TOhm to its own output, not to VCM: a hold at VCM leaves
* the input offset and the gate leakage open loop, and the extracted
* OTA then rails. The DC loop of unity gain balances the outputs, and
* the hold sits below 1 Hz, where the integral starts.
xamp vddamp 0 ibias2 sumn sump ampp ampn cmfb2 vbn2 fc_ota
vddamp vddamp 0    {{ vdd }}
ibias2 vddamp ibias2 {{ ibias_ua }}u
bcmfb2 cmfb2 0     v = v(vbn2) + {{ cmfb_gain }}*((v(ampp)+v(ampn))/2 - {{ vcm }})
xcapa sump sumn ampp vacamp ampn 0 0 cap_array
vacamp vacamp 0    dc 0 ac 1
rholdp ampp  sump  1e12 noisy=0
rholdn ampn  sumn  1e12 noisy=0
* set from the measured feedback factor before the noise run
campp  ampp  0     {{ load_pf }}p
campn  ampn  0     {{ load_pf }}p

* start each operating point at the forced level; without it the
* cold corners fall back to a transient op that the 1 F caps mislead
.nodeset v(inp)={{ vcm }} v(inn)={{ vcm }} v(outp)={ {{ vcm }}+level/2 } v(outn)={ {{ vcm }}-level/2 }
.nodeset v(sump)={{ vcm }} v(sumn)={{ vcm }} v(ampp)={{ vcm }} v(ampn)={{ vcm }}
.nodeset v(bsump)={{ vcm }} v(bsumn)={{ vcm }}
* bias diodes near threshold plus overdrive; without them ss_cold on
* the extracted netlist fails every operating-point method
.nodeset v(ibias)={{ diode_guess_v }} v(vbn)={{ diode_guess_v }} v(cmfb)={{ diode_guess_v }}
.nodeset v(ibias2)={{ diode_guess_v }} v(vbn2)={{ diode_guess_v }} v(cmfb2)={{ diode_guess_v }}
.nodeset v(ibiasb)={{ diode_guess_v }} v(vbnb)={{ diode_guess_v }} v(cmfbb)={{ diode_guess_v }}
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

* ==== array and feedback factor at one frequency ======================
ac lin 1 {{ beta_hz }} {{ beta_hz }}
{{ couplings.measures("k", ports, driven, beta_hz) }}
let cin_p = mag(i(vbinp)) / (2 * pi * {{ beta_hz }} * mag(v(bsump))) * 1e15
let cin_n = mag(i(vbinn)) / (2 * pi * {{ beta_hz }} * mag(v(bsumn))) * 1e15
echo "cin_p_ff = $&cin_p"
echo "cin_n_ff = $&cin_n"
let beta_direct = mag((v(bsump) - v(bsumn)) / (v(boutp) - v(boutn)))
echo "beta_direct = $&beta_direct"

* C1 / (C1 + C2 + Cpar + Cin) of each side, the lower one used
let par_p = c_sump_sump - c_sump_c1p - c_sump_c2p + c_sump_sumn
let par_n = c_sumn_sumn - c_sumn_c1n - c_sumn_c2n + c_sumn_sump
let beta_p = c_c1p_sump / (c_c1p_sump + c_c2p_sump + par_p + cin_p)
let beta_n = c_c1n_sumn / (c_c1n_sumn + c_c2n_sumn + par_n + cin_n)
let beta_loop = beta_p
if beta_n < beta_p
  let beta_loop = beta_n
end
echo "beta_loop = $&beta_loop"
* a shell variable outlives the switch to the next analysis's plot
let loop_db = -db(beta_loop)
set loop_db = "$&loop_db"
* next-stage load so that each output sees load_pf in all
let c1_mean = (c_c1p_sump + c_c1n_sumn) / 2
let amp_load = {{ load_pf }}e-12 - c1_mean * 1e-15 * (1 - beta_loop)
echo "amp_load_f = $&amp_load"
alter campp = $&amp_load
alter campn = $&amp_load

* ==== open loop at zero output ========================================
ac dec {{ points_per_decade }} 1 {{ stop_hz }}
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gaindb = db(gain)
let phase = 180/pi*cph(gain)
meas ac a0_db find gaindb at=10
meas ac ugf_hz when gaindb=0 cross=1
meas ac loop_hz when gaindb=$loop_db cross=1
meas ac loop_phase_deg find phase at=loop_hz

* ==== noise at the input ==============================================
{%- for name, frequency in noise_points %}
noise v(outp,outn) vacp lin 1 {{ frequency }} {{ frequency }}
let density = inoise_spectrum
echo "{{ name }} = $&density"
setplot ac2
{%- endfor %}

* ==== closed-loop amplify noise =======================================
{%- for name, start in amp_noise_starts %}
noise v(ampp,ampn) vacamp dec {{ points_per_decade }} {{ start }} {{ stop_hz }} 1
let total = onoise_total
echo "{{ name }} = $&total"
setplot ac2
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
