{#- ----------------------------------------------------------------------
    step.sp.j2  closed-loop step of the amplify network
    ---------------------------------------------------------------------- #}
{%- import "couplings.sp.j2" as couplings -%}
* step.sp  closed-loop step of the amplify network, {{ array }} array
.include {{ header }}
.include {{ netlist }}
{% if array == "ideal" %}

* ==== ideal array ====================================================
* C1 and C2 as kit cap_cmim units with no wiring, in the port order of
* cap_array
.subckt {{ cell }} SUMP SUMN C1P C2P C1N C2N DUMMY
xc1p SUMP C1P cap_cmim w={{ unit_w }}u l={{ unit_l }}u m={{ c1_units }}
xc2p SUMP C2P cap_cmim w={{ unit_w }}u l={{ unit_l }}u m={{ c2_units }}
xc1n SUMN C1N cap_cmim w={{ unit_w }}u l={{ unit_l }}u m={{ c1_units }}
xc2n SUMN C2N cap_cmim w={{ unit_w }}u l={{ unit_l }}u m={{ c2_units }}
.ends {{ cell }}
{% endif %}

* ==== values set from the capacitors ==================================
* placeholders, set once the array is measured
.param plate_p = 0  plate_n = 0  load_p = 1p  load_n = 1p

* ==== supply and bias =================================================
vdd    vdd    0      {{ vdd }}
ibias  vdd    ibias  {{ ibias_ua }}u

* SUMP to INN and SUMN to INP close negative feedback
xdut   vdd 0 ibias sumn sump outp outn cmfb vbn fc_ota

* ==== bench CMFB, ideal error amplifier ===============================
bcmfb  cmfb   0      v = v(vbn) + {{ cmfb_gain }}*((v(outp)+v(outn))/2 - {{ vcm }})

* ==== amplify network =================================================
xarray {{ array_nets }} {{ cell }}
* C2 plates, half the step times C1/C2 a side
vplatep platep 0     pulse({ {{ vcm }}+plate_p/2 } { {{ vcm }}-plate_p/2 } {{ edge_ns }}n {{ rise_ps }}p {{ rise_ps }}p 10u 20u)
vplaten platen 0     pulse({ {{ vcm }}+plate_n/2 } { {{ vcm }}-plate_n/2 } {{ edge_ns }}n {{ rise_ps }}p {{ rise_ps }}p 10u 20u)
* next-stage load, effective load less C1 (1 - beta)
cloadp outp   0      {load_p}
cloadn outn   0      {load_n}

* ==== settled start ===================================================
* Hold each summing node through a noiseless 100 GOhm to its own output,
* shifted by half the start level. The DC loop then balances the OTA
* with the outputs at the low end; an .ic there fails every operating
* point method at ss_cold. At 1 TOhm the gate leakage moved the start
* of the hand-sized fc_ota by 0.24 V; 100 GOhm leaves 24 mV, and its
* 0.15 s time constant takes about 12 uV from the step over the 1 us
* hold.
vshiftp shiftp outp  {{ start_shift }}
vshiftn shiftn outn  -{{ start_shift }}
rholdp sump   shiftp 1e11 noisy=0
rholdn sumn   shiftn 1e11 noisy=0
* bias diodes near threshold plus overdrive, as the ota bench
.nodeset v(ibias)={{ diode_guess_v }} v(vbn)={{ diode_guess_v }} v(cmfb)={{ diode_guess_v }}
.nodeset v(outp)={{ start_p }} v(outn)={{ start_n }} v(sump)={{ vcm }} v(sumn)={{ vcm }}
* gmin lowered so that it does not pull the 1 TOhm holds off their level
.option itl1=1000 gmin=1e-15

* ==== array copies for its capacitances ===============================
{{ couplings.copies("k", cell, ports, driven) }}

.control
set num_threads=1
set noaskquit

* ==== capacitances of the array =======================================
ac lin 1 {{ frequency }} {{ frequency }}
{{ couplings.measures("k", ports, driven, frequency) }}
* SUMP-SUMN counts twice in the differential half-circuit
let beta_p = c_sump_c1p / (c_sump_sump + c_sump_sumn)
let beta_n = c_sumn_c1n / (c_sumn_sumn + c_sumn_sump)
let plate_p = {{ step_v }} / 2 * c_sump_c1p / c_sump_c2p
let plate_n = -{{ step_v }} / 2 * c_sumn_c1n / c_sumn_c2n
let load_p = {{ load_pf }}e-12 - c_sump_c1p * 1e-15 * (1 - beta_p)
let load_n = {{ load_pf }}e-12 - c_sumn_c1n * 1e-15 * (1 - beta_n)
echo "beta_p = $&beta_p"
echo "beta_n = $&beta_n"
echo "plate_p_v = $&plate_p"
echo "plate_n_v = $&plate_n"
echo "load_p_f = $&load_p"
echo "load_n_f = $&load_n"

* ==== step ============================================================
alterparam plate_p = $&plate_p
alterparam plate_n = $&plate_n
alterparam load_p = $&load_p
alterparam load_n = $&load_n
reset
tran {{ print_ns }}n {{ stop_ns }}n 0 {{ max_step_ns }}n
let output = v(outp) - v(outn)
set wr_singlescale
wrdata {{ wave }} output
let points = length(output)
echo "points = $&points"
quit
.endc
.end
