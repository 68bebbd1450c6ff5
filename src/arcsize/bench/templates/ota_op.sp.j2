* ----------------------------------------------------------------------
* ota_op.sp  fc_ota balance point, device values of one half
* ----------------------------------------------------------------------
.include {{ header }}
.include {{ netlist }}

* ==== supply and bias =================================================
vdd    vdd   0     {{ vdd }}
ibias  vdd   ibias {{ ibias_ua }}u

xdut {{ dut }} fc_ota

* ==== bench CMFB, ideal error amplifier ===============================
bcmfb  cmfb  0     v = v(vbn) + {{ cmfb_gain }}*((v(outp)+v(outn))/2 - {{ vcm }})

* ==== DC-closed feedback and load of the ota bench ====================
lfbp   outn  inp   1e9
lfbn   outp  inn   1e9
cloadp outp  0     {{ load_pf }}p
cloadn outn  0     {{ load_pf }}p

.nodeset v(inp)={{ vcm }} v(inn)={{ vcm }} v(outp)={{ vcm }} v(outn)={{ vcm }}
.nodeset v(ibias)={{ diode_guess_v }} v(vbn)={{ diode_guess_v }} v(cmfb)={{ diode_guess_v }}
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set noaskquit

* ==== device values ===================================================
op
{%- for name, path in readings %}
let {{ name }} = {{ path }}
echo "{{ name }} = $&{{ name }}"
{%- endfor %}
.endc
.end
