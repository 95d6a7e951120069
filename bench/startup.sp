* pundel_bias start-up after 10 us and 1 ms supply ramps
.include bench/lib/supply.spice
.include ip/pundel_bias.spice
.include bench/lib/bias_loads.spice

* Core current, read through a unit PB mirror with its drain at VSS
.subckt bias_probe VDD PB OUT
xunit OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
.ends bias_probe

* Fast ramp
vsrcfast srcfast 0 pwl(0 0 10u {vdd})
xsupfast srcfast vddfast 0 bench_supply
xbiasfast vddfast 0 pbfast nbfast pundel_bias
xloadfast vddfast 0 pbfast nbfast bias_loads
xprobefast vddfast pbfast probefast bias_probe
vprobefast probefast 0 0

* Slow ramp
vsrcslow srcslow 0 pwl(0 0 1m {vdd})
xsupslow srcslow vddslow 0 bench_supply
xbiasslow vddslow 0 pbslow nbslow pundel_bias
xloadslow vddslow 0 pbslow nbslow bias_loads
xprobeslow vddslow pbslow probeslow bias_probe
vprobeslow probeslow 0 0

.tran 20n 1.02m 0 50n

.control
save v(vddfast) v(vddslow) i(vprobefast) i(vprobeslow)
run

* The figures need the whole run
let last = length(time) - 1
if time[last] < 1.0199e-3
  echo "startup: transient stopped early at $&time[last] s, no figures"
  quit 1
end

* Settling of each copy
* Each time is the last sample outside its band, so a copy that never
* settles reads the end of the run.
let vfinfast = v(vddfast)[last]
let ifinfast = i(vprobefast)[last]
let tsupfast = vecmax((abs(v(vddfast) - vfinfast) gt 0.01 * vfinfast) * time)
let tbiasfast = vecmax((abs(i(vprobefast) - ifinfast) gt 0.02 * abs(ifinfast)) * time)
let dtfast = tbiasfast - tsupfast
if dtfast < 0
  let dtfast = 0
end

let vfinslow = v(vddslow)[last]
let ifinslow = i(vprobeslow)[last]
let tsupslow = vecmax((abs(v(vddslow) - vfinslow) gt 0.01 * vfinslow) * time)
let tbiasslow = vecmax((abs(i(vprobeslow) - ifinslow) gt 0.02 * abs(ifinslow)) * time)
let dtslow = tbiasslow - tsupslow
if dtslow < 0
  let dtslow = 0
end

* Worst of the two copies
let time_us = dtfast * 1e6
if dtslow > dtfast
  let time_us = dtslow * 1e6
end
let ibias_ua = ifinfast * 1e6
if ifinslow < ifinfast
  let ibias_ua = ifinslow * 1e6
end

let time_fast_us = dtfast * 1e6
let time_slow_us = dtslow * 1e6
let ibias_fast_ua = ifinfast * 1e6
let ibias_slow_ua = ifinslow * 1e6
echo "time_fast_us = $&time_fast_us"
echo "time_slow_us = $&time_slow_us"
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "ibias_slow_ua = $&ibias_slow_ua"
echo "time_us = $&time_us"
echo "ibias_ua = $&ibias_ua"
rusage all
.endc

.end
