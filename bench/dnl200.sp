* PUNDEL static transfer on the +-200 mV range, read in steady state from a staircase of fourteen levels
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_load.spice
.include ip/pundel.spice

.param lsb=12.5m first=0.5n period=10n tmax=20p
vinput vcmd 0 pwl(0 0 1n 0)
vrange rngcmd 0 0
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply pundel_testbench first={first} period={period}

.option klu
.csparam lsb={lsb}
.csparam first={first}
.csparam period={period}
.csparam tmax={tmax}
.save v(vcmd) v(xtb.vdd) v(xtb.vref) v(xtb.xdut.xfront.sp) v(xtb.xdut.xfront.fold) v(xtb.xdut.xfront.sn)
+ v(xtb.xdut.launch) v(xtb.xdut.capclk) v(xtb.xdut.sig)
+ v(xtb.xdut.tap1) v(xtb.xdut.tap2) v(xtb.xdut.tap3) v(xtb.xdut.tap4) v(xtb.xdut.tap5) v(xtb.xdut.tap6) v(xtb.xdut.tap7) v(xtb.xdut.tap8)
+ v(xtb.xdut.tap9) v(xtb.xdut.tap10) v(xtb.xdut.tap11) v(xtb.xdut.tap12) v(xtb.xdut.tap13) v(xtb.xdut.tap14) v(xtb.xdut.tap15) v(xtb.xdut.tap16)
+ v(xtb.xdut.tap17) v(xtb.xdut.tap18) v(xtb.xdut.tap19) v(xtb.xdut.tap20) v(xtb.xdut.tap21) v(xtb.xdut.tap22) v(xtb.xdut.tap23) v(xtb.xdut.tap24)
+ v(xtb.xdut.tap25) v(xtb.xdut.tap26) v(xtb.xdut.tap27) v(xtb.xdut.tap28) v(xtb.xdut.tap29) v(xtb.xdut.tap30) v(xtb.xdut.tap31)
+ v(xtb.xdut.t1) v(xtb.xdut.t2) v(xtb.xdut.t3) v(xtb.xdut.t4) v(xtb.xdut.t5) v(xtb.xdut.t6) v(xtb.xdut.t7) v(xtb.xdut.t8)
+ v(xtb.xdut.t9) v(xtb.xdut.t10) v(xtb.xdut.t11) v(xtb.xdut.t12) v(xtb.xdut.t13) v(xtb.xdut.t14) v(xtb.xdut.t15) v(xtb.xdut.t16)
+ v(xtb.xdut.t17) v(xtb.xdut.t18) v(xtb.xdut.t19) v(xtb.xdut.t20) v(xtb.xdut.t21) v(xtb.xdut.t22) v(xtb.xdut.t23) v(xtb.xdut.t24)
+ v(xtb.xdut.t25) v(xtb.xdut.t26) v(xtb.xdut.t27) v(xtb.xdut.t28) v(xtb.xdut.t29) v(xtb.xdut.t30) v(xtb.xdut.t31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Staircase
* Each level, in LSB, holds for a whole number of clock periods and is read
* by its third conversion. It changes 0.35 ns before the next level's first
* clock edge, after the reading conversion's signal edge has left the line.
* From +8 LSB up that edge leaves up to 21 ns after launch at slow_cold, so
* those levels hold for five periods.
compose levels values (-18) (-16) (-14) (-12) (-8) (-4) (-1) 1 4 8 12 14 16 18
compose periods values 4 4 4 4 4 4 4 4 4 5 5 5 5 5
let count = length(levels)
let points = vector(4*count - 2)
let points[1] = levels[0]*lsb
let start = 0
let index = 0
while index < count - 1
  let start = start + periods[index]
  let moment = first + start*period - 0.35n
  let slot = 4*index + 2
  let points[slot] = moment
  let points[slot + 1] = levels[index]*lsb
  let points[slot + 2] = moment + 0.2n
  let points[slot + 3] = levels[index + 1]*lsb
  let index = index + 1
end
alter @vinput[pwl] = points

* Up to the last reading conversion's capture clock at slow_cold
let tstop = first + (start + 2)*period + 23n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "dnl: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
