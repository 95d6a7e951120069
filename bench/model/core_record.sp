* Converter core on the bench's pins for the model's agreement: a staircase and a sine, arrival times and biases
* The command that runs this deck writes input.spice (the sources that set
* vcmd) and sets tstop. The comparators are loads only, as in dnl50.

.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param first=0.5n period=10n tmax=39.7p tring=1 tring2=1
.include input.spice
vrange rngcmd 0 1
.include bench/lib/core_bench.spice

* A 40 ps step moves SIG against the taps by under 0.1 LSB against a 5 ps
* run; the looser truncation error keeps the solver from rejecting steps on
* every edge.
.option trtol=20
.save v(vcmd) v(launch) v(capclk) v(sig) v(vc) v(vcn) v(vcref) v(vcnref)
+ v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
+ v(tap16) v(tap17) v(tap18) v(tap19) v(tap20) v(tap21) v(tap22) v(tap23) v(tap24) v(tap25) v(tap26) v(tap27) v(tap28) v(tap29)
+ v(tap30) v(tap31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "core_record: transient stopped early"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
