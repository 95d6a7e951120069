* Staircase of held input levels through the converter up to its comparators, for dnl50 and dnl200
* The deck sets lsb and rng (1 for +-50 mV, 0 for +-200 mV).

.param first=0.5n period=10n tmax=19.7p tring=1 tring2=1
vinput vcmd 0 pwl(0 0 1n 0)
vrange rngcmd 0 {rng}
.include bench/lib/core_bench.spice
.csparam lsb={lsb}
.save v(vcmd) v(vdd) v(xdut.xfront.sp) v(xdut.xfront.fold) v(xdut.xfront.sn) v(launch) v(capclk) v(sig)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Levels in LSB, and a unit delay that is longer than the line's at each supply
compose levels values (-20) (-18) (-16) (-14) (-12) (-8) (-4) 0 4 8 12 14 16 18 20
let unit = 0.107n
if supply < 1.26
  let unit = 0.135n
end
if supply < 1.14
  let unit = 0.2n
end

* Schedule
* Each level is read by its third conversion. It holds until that
* conversion's signal edge has left the line, about 86 units plus the level
* after launch, and changes 0.35 ns before a clock edge, so it lasts three
* to five periods. The first level adds three while the reference biases
* settle from the operating point.
let count = length(levels)
let points = vector(4*count - 2)
let points[1] = levels[0]*lsb
let start = 3
let index = 0
while index < count
  let reading = start + 2
  let flight = (86 + levels[index])*unit + 0.9n
  let start = start + 2 + ceil(flight/period)
  if index < count - 1
    let moment = first + start*period - 0.35n
    let slot = 4*index + 2
    let points[slot] = moment
    let points[slot + 1] = levels[index]*lsb
    let points[slot + 2] = moment + 0.2n
    let points[slot + 3] = levels[index + 1]*lsb
  end
  let index = index + 1
end
alter @vinput[pwl] = points

* Up to the last reading conversion's capture clock, 109 units after launch
let tstop = first + reading*period + 109*unit
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "staircase: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
