* PUNDEL input offset on the +-50 mV range, read in steady state at zero input
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param first=0.5n period=10n tmax=19.7p tring=1 tring2=1
vinput vcmd 0 0
vrange rngcmd 0 1
.include bench/lib/core_bench.spice
.save v(vcmd) v(launch) v(capclk) v(sig)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)

* The sixth conversion reads the level, the first launched 50 ns or more after
* the operating point; the run ends at its capture clock, 109 units after launch.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let unit = 0.135n
if supply < 1.14
  let unit = 0.2n
end
let tstop = first + 5*period + 109*unit
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "offset: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
