* PUNDEL missing codes at the low end of the +-50 mV range, from the latches on a slow ramp
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_load.spice
.include ip/pundel.spice

.param lsb=3.125m tmax=29.7p low=-19.5 high=-8.5

* Ramp
* 0.5 LSB a conversion over 11 LSB after three conversions at the first
* level. From -19.5 to -8.5 LSB it crosses transitions 1 to 6, and ramp50high
* crosses 26 to 31 from +8.5 to +19.5 LSB, for gain errors from -15 % to
* +5 % with 1 LSB of offset; slow_cold, where the row runs, has about -9.5 %.
vinput vcmd 0 pwl(0 {low*lsb} 30n {low*lsb} 250n {high*lsb})
vrange rngcmd 0 1
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply vdd inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel_environment first=0.5n
xdut vdd 0 inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel

* At a 39.7 ps step the run stops on 'timestep too small' at the supply
* lead at slow_cold, so the ramps run at 29.7 ps. The looser truncation
* error keeps the solver from rejecting steps on every edge.
.option klu trtol=20
.csparam tmax={tmax}
.save v(vcmd) v(xdut.launch) v(xdut.capclk) v(xdut.sig)
+ v(xdut.tap1) v(xdut.tap2) v(xdut.tap3) v(xdut.tap4) v(xdut.tap5) v(xdut.tap6) v(xdut.tap7) v(xdut.tap8)
+ v(xdut.tap9) v(xdut.tap10) v(xdut.tap11) v(xdut.tap12) v(xdut.tap13) v(xdut.tap14) v(xdut.tap15) v(xdut.tap16)
+ v(xdut.tap17) v(xdut.tap18) v(xdut.tap19) v(xdut.tap20) v(xdut.tap21) v(xdut.tap22) v(xdut.tap23) v(xdut.tap24)
+ v(xdut.tap25) v(xdut.tap26) v(xdut.tap27) v(xdut.tap28) v(xdut.tap29) v(xdut.tap30) v(xdut.tap31)
+ v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8)
+ v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16)
+ v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20) v(xdut.t21) v(xdut.t22) v(xdut.t23) v(xdut.t24)
+ v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29) v(xdut.t30) v(xdut.t31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Up to the capture clock of the last conversion on the ramp at slow_cold
let tstop = 275n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "ramp: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
