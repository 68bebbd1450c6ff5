* ----------------------------------------------------------------------
* trim.sp  fc_ota sink halves at balance, for the VBN reference trim
* ----------------------------------------------------------------------
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature_c }}
{{ netlist }}

* ==== supply and bias =================================================
vdd    vdd   0     {{ supply_v }}
ibias  vdd   ibias {{ ibias_ua }}u

xdut vdd 0 ibias inp inn outp outn cmfb vbn fc_ota

* ==== bench CMFB, ideal error amplifier ===============================
bcmfb  cmfb  0     v = v(vbn) + {{ cmfb_gain }}*((v(outp)+v(outn))/2 - {{ vcm }})

* ==== DC-closed unity feedback =========================================
lfbp   outn  inp   1e9
lfbn   outp  inn   1e9
vcm    cm    0     {{ vcm }}
rcmp   inp   cm    1e6
rcmn   inn   cm    1e6

.nodeset v(inp)={{ vcm }} v(inn)={{ vcm }} v(outp)={{ vcm }} v(outn)={{ vcm }}
.option itl1=1000 gmin=1e-15

.control
set num_threads=1
set noaskquit
op
let reference = @n.xdut.xmn1.nsg13_hv_nmos[ids]
let control = @n.xdut.xmn1c.nsg13_hv_nmos[ids]
let offset = v(cmfb) - v(vbn)
let vbn = v(vbn)
echo "sink_reference_a = $&reference"
echo "sink_control_a = $&control"
echo "cmfb_offset_v = $&offset"
echo "vbn_v = $&vbn"
.endc
.end
