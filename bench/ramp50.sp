* PUNDEL missing codes at both ends of the +-50 mV range, from the latches on a slow ramp
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_load.spice
.include ip/pundel.spice

.param lsb=3.125m tmax=20p

* Ramps
* 0.5 LSB a conversion from -18.5 to -8 LSB and from +8 to +18.5 LSB, which
* cross transitions 1 to 6 and 26 to 31 for gain errors down to -15 % and up
* to +15 %. Each ramp starts after two conversions at its first level.
vinput vcmd 0 pwl(0 {-18.5*lsb} 20n {-18.5*lsb} 230n {-8*lsb} 231n {8*lsb} 261n {8*lsb} 471n {18.5*lsb})
vrange rngcmd 0 1
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply pundel_testbench first=0.5n

.option klu
.csparam tmax={tmax}
.save v(vcmd) v(xtb.xdut.launch) v(xtb.xdut.capclk) v(xtb.xdut.sig)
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

* Up to the capture clock of the last conversion on the upper ramp at slow_cold
let tstop = 484n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "ramp50: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
