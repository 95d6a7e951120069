* PUNDEL whole circuit at 200 MS/s on +-50 mV: output codes (stretch)
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_rtl.spice
.include ip/pundel.spice

.param duty=0.5 tmax=39.7p lsb=3.125m period=5n

* Input
* Clock edges come at 5 ns + k 5 ns, and every change comes 0.5 ns before
* one. Zero through the 50 ns warm-up, a ramp of 0.5 LSB a conversion across
* transition 16 (-0.5, 0, +0.5 LSB), then -20 LSB and +20 LSB, beyond both
* ends of the range (codes 0 and 31). func's rules hold a conversion to its
* ideal code only after 20 ns of held input before its mid-line time and
* none after, up to its signal edge. The -20 LSB level therefore lasts 35 ns,
* which leaves one such conversion at slow_cold, and the ramp stays within
* 1 LSB of zero, so that it counts as held.
vinput vcmd 0 pwl(0 0 49.5n 0 50n {-0.5*lsb} 54.5n {-0.5*lsb} 55n 0 59.5n 0 60n {0.5*lsb} 64.5n {0.5*lsb}
+ 65n {-20*lsb} 99.5n {-20*lsb} 100n {20*lsb})
vrange rngcmd 0 1
vreset rstcmd 0 pwl(0 0 1n 0 1.1n 1)
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply vdd inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel_environment period={period} first=5n duty={duty}
xdut vdd 0 inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel

* The looser truncation error keeps the solver from rejecting steps on every edge, as in func
.option klu trtol=20
.csparam tmax={tmax}

* SEND pairs each SIG edge with its conversion, because at this period the
* SIG edges of neighbouring conversions can lie closer to a tap 16 than its own.
.save v(vcmd) v(rng) v(rst_n) v(vref) v(dclk) v(d0) v(d1) v(d2) v(d3) v(d4) v(xdut.launch) v(xdut.capclk) v(xdut.sig)
+ v(xdut.xcore.send)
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

* Up to the DCLK edge that reads the settled +20 LSB conversion at slow_cold
let tstop = 146n

tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "func200: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
