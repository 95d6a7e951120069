* PUNDEL whole circuit at 100 MS/s: output codes on both ranges, overrange, output timing
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_rtl.spice
.include ip/pundel.spice

.param duty=0.5 tmax=39.7p lsb=3.125m

* Input and range
* Clock edges come at 5 ns + k 10 ns, and every change comes 0.5 ns before
* one. In order on +-50 mV: zero, -200 mV and +200 mV (codes 0 and 31, then
* a step from 0 to 31); RNG to +-200 mV at +25 mV, then +300 mV there; RNG
* back to +-50 mV at zero, and a ramp of 0.5 LSB a conversion across
* transition 16. Each level lasts 40 ns, so that at slow_cold one conversion
* sees 20 ns of held input before its mid-line time and none after, up to its
* signal edge. The first level holds zero for 65 ns, because the conversions
* of the first 50 ns after the operating point are a warm-up, held only to
* their own arrival times (pundel/codes.py).
vinput vcmd 0 pwl(0 0 64.5n 0 65n -0.2 104.5n -0.2 105n 0.2 144.5n 0.2 145n 0.025 184.5n 0.025 185n 0.3 224.5n 0.3
+ 225n 0 264.5n 0 265n {-0.5*lsb} 274.5n {-0.5*lsb} 275n 0 284.5n 0 285n {0.5*lsb})
vrange rngcmd 0 pwl(0 1 144.6n 1 144.7n 0 224.6n 0 224.7n 1)
vreset rstcmd 0 pwl(0 0 1n 0 1.1n 1)
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply vdd inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel_environment duty={duty}
xdut vdd 0 inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel

* A 40 ps step moves SIG against the taps by under 0.1 LSB against a 5 ps
* run, which no figure here is near; the looser truncation error keeps the
* solver from rejecting steps on every edge.
.option klu trtol=20
.csparam duty={duty}
.csparam tmax={tmax}
.csparam supply={vdd}
.save v(vcmd) v(rng) v(rst_n) v(vref) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.launch) v(xdut.capclk) v(xdut.sig)
+ v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8) v(xdut.tap9)
+ v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16) v(xdut.tap17)
+ v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24) v(xdut.tap25)
+ v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10)
+ v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16) v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20)
+ v(xdut.t21) v(xdut.t22) v(xdut.t23) v(xdut.t24) v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29) v(xdut.t30)
+ v(xdut.t31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "duty = $&duty"

* Up to the DCLK edge that reads the last ramp conversion at slow_cold: its
* code is loaded into D on the next conversion's capture clock, about 317 ns.
let tstop = 326n

* At typical the 39.7 ps step stops at 26.8 ns on 'timestep too small' (see
* doc/failures.rst), so the typical run takes 29.7 ps, closer to the 5 ps reference
let step = tmax
if (supply > 1.14) & (supply < 1.26) & (tmax > 39p)
  let step = 29.7p
end
tran $&step $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "func: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
