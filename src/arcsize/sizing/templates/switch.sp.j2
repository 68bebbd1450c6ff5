* ----------------------------------------------------------------------
* switch.sp  on-resistance of the unit transmission gate at one corner
* ----------------------------------------------------------------------
.lib cornerMOShv.lib {{ section }}
.temp {{ temperature_c }}

* ==== supply and terminals ============================================
vdd    vdd   0     {{ supply_v }}
va     a     0     {{ low_v }}
vab    b     a     {{ probe_v }}

* ==== unit gate, closed ===============================================
xn     a  vdd  b  0    sg13_hv_nmos w={{ nmos_w }}u l={{ nmos_l }}u ng=1
xp     a  0    b  vdd  sg13_hv_pmos w={{ pmos_w }}u l={{ pmos_l }}u ng=1

.control
set num_threads=1
set noaskquit
dc va {{ low_v }} {{ high_v }} {{ step_v }}
let resistance = {{ probe_v }} / abs(i(vab))
let points = length(resistance)
let worst = vecmax(resistance)
let best = vecmin(resistance)
echo "points = $&points"
echo "worst_ohm = $&worst"
echo "best_ohm = $&best"
quit
.endc
.end
