* PUNDEL whole circuit at 100 MS/s: output codes, recovery from ringing and range changes, output timing
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_rtl.spice
.include ip/pundel.spice

.param duty=0.5 tmax=20p

* Input and range
* Clock edges come at 5 ns + k 10 ns, and every input change ends 0.5 ns
* before one. In order: a burst at 0 on +-50 mV after 45 ns of held input,
* RNG to +-200 mV at the same input, +24 LSB overrange, +25 mV held across
* RNG back to +-50 mV and a burst at +8 LSB 90 ns after it, -200 mV and
* +200 mV on +-50 mV (codes 0 to 31), and a ramp of 0.5 LSB a conversion
* across transition 16.
vinput vcmd 0 pwl(0 0 183.5n 0 184.5n 0.3 233.5n 0.3 234.5n 0.025 393.5n 0.025 394.5n -0.2 433.5n -0.2
+ 434.5n 0.2 483.5n 0.2 484.5n -0.003125 524.5n 0.003125)
vrange rngcmd 0 pwl(0 1 93.5n 1 93.6n 0 253.5n 0 253.6n 1)
vreset rstcmd 0 pwl(0 0 1n 0 1.1n 1)
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply pundel_testbench duty={duty} tring=45n tring2=345n

.option klu
.csparam duty={duty}
.csparam tmax={tmax}
.save v(vcmd) v(xtb.rng) v(xtb.rst_n) v(xtb.inn) v(xtb.xdut.launch) v(xtb.xdut.capclk) v(xtb.dclk) v(xtb.xdut.sig)
+ v(xtb.xdut.tap1) v(xtb.xdut.tap2) v(xtb.xdut.tap3) v(xtb.xdut.tap4) v(xtb.xdut.tap5) v(xtb.xdut.tap6) v(xtb.xdut.tap7) v(xtb.xdut.tap8)
+ v(xtb.xdut.tap9) v(xtb.xdut.tap10) v(xtb.xdut.tap11) v(xtb.xdut.tap12) v(xtb.xdut.tap13) v(xtb.xdut.tap14) v(xtb.xdut.tap15) v(xtb.xdut.tap16)
+ v(xtb.xdut.tap17) v(xtb.xdut.tap18) v(xtb.xdut.tap19) v(xtb.xdut.tap20) v(xtb.xdut.tap21) v(xtb.xdut.tap22) v(xtb.xdut.tap23) v(xtb.xdut.tap24)
+ v(xtb.xdut.tap25) v(xtb.xdut.tap26) v(xtb.xdut.tap27) v(xtb.xdut.tap28) v(xtb.xdut.tap29) v(xtb.xdut.tap30) v(xtb.xdut.tap31)
+ v(xtb.xdut.t1) v(xtb.xdut.t2) v(xtb.xdut.t3) v(xtb.xdut.t4) v(xtb.xdut.t5) v(xtb.xdut.t6) v(xtb.xdut.t7) v(xtb.xdut.t8)
+ v(xtb.xdut.t9) v(xtb.xdut.t10) v(xtb.xdut.t11) v(xtb.xdut.t12) v(xtb.xdut.t13) v(xtb.xdut.t14) v(xtb.xdut.t15) v(xtb.xdut.t16)
+ v(xtb.xdut.t17) v(xtb.xdut.t18) v(xtb.xdut.t19) v(xtb.xdut.t20) v(xtb.xdut.t21) v(xtb.xdut.t22) v(xtb.xdut.t23) v(xtb.xdut.t24)
+ v(xtb.xdut.t25) v(xtb.xdut.t26) v(xtb.xdut.t27) v(xtb.xdut.t28) v(xtb.xdut.t29) v(xtb.xdut.t30) v(xtb.xdut.t31)
+ v(xtb.d0) v(xtb.d1) v(xtb.d2) v(xtb.d3) v(xtb.d4)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
echo "duty = $&duty"

* Up to the capture clock of the last ramp conversion at slow_cold
let tstop = 548n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "func: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
