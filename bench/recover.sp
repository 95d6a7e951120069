* PUNDEL recovery from switching-node ringing and from range changes, on held inputs
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param first=5n period=10n tmax=39.7p lsb=3.125m tring=90n tring2=270n

* Input, range and bursts
* Clock edges come at 5 ns + k 10 ns, and every change comes 0.5 ns before
* one. A burst at zero on +-50 mV after 90 ns of held input, long enough for
* the two conversions before it to have settled from the operating point; RNG
* to +-200 mV and, once the input has moved to +8 LSB of +-50 mV, back to
* +-50 mV; a burst there 65 ns after the RNG edge and 75 ns after the input
* step. Each
* hold lasts until the edges of the conversions that read it have left the
* line at slow_cold.
vinput vcmd 0 pwl(0 0 194.5n 0 195n {8*lsb})
vrange rngcmd 0 pwl(0 1 134.6n 1 134.7n 0 204.6n 0 204.7n 1)
.include bench/lib/core_bench.spice

* A 40 ps step moves SIG against the taps by under 0.1 LSB against a 5 ps
* run, well inside the 1 LSB that the recovery is held to.
.option trtol=20
.save v(vcmd) v(rng) v(inn) v(launch) v(capclk) v(sig)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)

* Up to the capture clock of the last conversion after the second burst at slow_cold
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let tstop = 330n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "recover: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
