* PUNDEL input offset on the +-50 mV range, from steady-state conversions at 0 and +4 LSB
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_load.spice
.include ip/pundel.spice

.param tmax=20p

* Conversion 2 reads 0 and conversion 6 reads +4 LSB, each after two
* conversions launched at its level.
vinput vcmd 0 pwl(0 0 38.5n 0 39.5n 0.0125)
vrange rngcmd 0 1
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply pundel_testbench first=0.5n

.option klu
.csparam tmax={tmax}
.csparam supply={vdd}
.save v(vcmd) v(xtb.xdut.launch) v(xtb.xdut.capclk) v(xtb.xdut.sig)
+ v(xtb.xdut.tap1) v(xtb.xdut.tap2) v(xtb.xdut.tap3) v(xtb.xdut.tap4) v(xtb.xdut.tap5) v(xtb.xdut.tap6) v(xtb.xdut.tap7) v(xtb.xdut.tap8)
+ v(xtb.xdut.tap9) v(xtb.xdut.tap10) v(xtb.xdut.tap11) v(xtb.xdut.tap12) v(xtb.xdut.tap13) v(xtb.xdut.tap14) v(xtb.xdut.tap15) v(xtb.xdut.tap16)
+ v(xtb.xdut.tap17) v(xtb.xdut.tap18) v(xtb.xdut.tap19) v(xtb.xdut.tap20) v(xtb.xdut.tap21) v(xtb.xdut.tap22) v(xtb.xdut.tap23) v(xtb.xdut.tap24)
+ v(xtb.xdut.tap25) v(xtb.xdut.tap26) v(xtb.xdut.tap27) v(xtb.xdut.tap28) v(xtb.xdut.tap29) v(xtb.xdut.tap30) v(xtb.xdut.tap31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Up to conversion 6's capture clock. The samples run at typical, where it
* comes at 75 ns; the lines slow down as the supply falls.
let tstop = 76.5n
if supply < 1.2
  let tstop = 76.5n + (1.2 - supply)*60n
end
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
