* Full-scale steps up and down through the converter up to its comparators, for settle50 and settle200
* The deck sets full (volts), first, period and tmax, and the range command.

* Steps
* The input steps up 0.35 ns before launch 2 and down 0.35 ns before launch 7.
* The first conversion whose edge is mid-line 20 ns or more after a step (the
* graded one, mid-line about 24 to 26 ns after it at typ and fast_hot) is launch 3 or 4
* on the way up and launch 9 on the way down, and the next one, 10 ns later,
* reads the settled level; at slow_cold the edge of launch 4 at +FS leaves the
* line about 22 ns after it, before the step down.
vinput vcmd 0 pwl(0 {-full} {first + 2*period - 0.35n} {-full} {first + 2*period - 0.15n} {full}
+ {first + 7*period - 0.35n} {full} {first + 7*period - 0.15n} {-full})
.include bench/lib/core_bench.spice

* A 40 ps step moves a code by under 0.1 LSB against a 5 ps run, well inside
* the 1 LSB that the figure is held to; the looser truncation error keeps the
* solver from rejecting steps on every edge.
.option trtol=20
.save v(vcmd) v(vc) v(launch) v(capclk) v(sig)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)

* Up to launch 10's capture clock, 109 units after it
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let unit = 0.135n
if supply < 1.14
  let unit = 0.2n
end
let tstop = first + 10*period + 109*unit
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "settle: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
