* ----------------------------------------------------------------------
* switch_cap.sp  terminal capacitance of the unit transmission gate
* ----------------------------------------------------------------------
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature_c }}

* ==== supply ==========================================================
vdd    vdd   0     {{ supply_v }}

* ==== closed gate, both terminals driven together =====================
vc     c     0     dc {{ node_v }} ac 1
vcc    cb    c     0
xcn    c  vdd  cb  0    sg13_hv_nmos w={{ nmos_w }}u l={{ nmos_l }}u ng=1
xcp    c  0    cb  vdd  sg13_hv_pmos w={{ pmos_w }}u l={{ pmos_l }}u ng=1

* ==== open gate, one terminal driven, the other held ==================
vo     o     0     dc {{ node_v }} ac 1
vh     h     0     {{ node_v }}
xon    o  0    h   0    sg13_hv_nmos w={{ nmos_w }}u l={{ nmos_l }}u ng=1
xop    o  vdd  h   vdd  sg13_hv_pmos w={{ pmos_w }}u l={{ pmos_l }}u ng=1

.control
set num_threads=1
set noaskquit
ac lin 1 {{ frequency_hz }} {{ frequency_hz }}
* half of the closed gate's charge sits at each terminal
let closed = abs(imag(i(vc))) / (2 * pi * {{ frequency_hz }}) / 2
let opened = abs(imag(i(vo))) / (2 * pi * {{ frequency_hz }})
echo "closed_f = $&closed"
echo "open_f = $&opened"
quit
.endc
.end
