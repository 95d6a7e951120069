* pundel_bias loop gain by Tian's method, loop broken at the gate of MN1
.include bench/lib/supply.spice
.include ip/pundel_bias.spice
.include bench/lib/bias_loads.spice

vsrc src 0 {vdd}
xsup src vdd 0 bench_supply

xcore vdd 0 pb nb ndiode ngate pundel_bias_core
xload vdd 0 pb nb bias_loads
xunit probe pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1
vprobe probe 0 0

* Loop probe: ndiode drives, ngate loads
vloop ngate ndiode dc 0 ac 1
iloop 0 ndiode dc 0 ac 0

* Start from the running state, start-up branch off
.nodeset v(pb)=0.2 v(ndiode)=0.35 v(ngate)=0.35 v(nb)=0.65 v(xcore.x)=0

.control
op
let ibias_ua = i(vprobe) * 1e6
let startup_v = v(xcore.x)
echo "ibias_ua = $&ibias_ua"
echo "startup_node_v = $&startup_v"

* The figures mean nothing unless the core runs and the start-up is off
if ibias_ua < 5
  echo "loop: operating point is not the started state, no figures"
  quit 1
end
if startup_v > 0.1
  echo "loop: start-up branch still on, no figures"
  quit 1
end

* Voltage injection
ac dec 20 1 10g
let tv = -v(ndiode) / v(ngate)
set vplot = $curplot

* Current injection
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 20 1 10g
let iab = -i(vloop)
let ti = (1 - iab) / iab
let tvolt = {$vplot}.tv
let loop = (tvolt * ti - 1) / (tvolt + ti + 2)
let loop_db = db(loop)

let gain_db = vecmax(loop_db)
let gain_dc_db = loop_db[0]
echo "gain_dc_db = $&gain_dc_db"
echo "gain_db = $&gain_db"
rusage all
.endc

.end
