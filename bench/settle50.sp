* PUNDEL settling after full-scale steps up and down on the +-50 mV range, against the steady-state codes
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_load.spice
.include ip/pundel.spice

.param full=0.05 tmax=20p

* Steps
* Conversion 2 reads the low level in steady state before the step up at
* 39 ns. The high level is read by the last conversion whose signal edge has
* left the line before the step down at 99 ns, which is conversion 7 or 8.
vinput vcmd 0 pwl(0 {-full} 38.5n {-full} 39.5n {full} 98.5n {full} 99.5n {-full})
vrange rngcmd 0 1
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply pundel_testbench first=0.5n

.option klu
.csparam tmax={tmax}
.save v(vcmd) v(xtb.xdut.vc) v(xtb.xdut.launch) v(xtb.xdut.capclk) v(xtb.xdut.sig)
+ v(xtb.xdut.tap1) v(xtb.xdut.tap2) v(xtb.xdut.tap3) v(xtb.xdut.tap4) v(xtb.xdut.tap5) v(xtb.xdut.tap6) v(xtb.xdut.tap7) v(xtb.xdut.tap8)
+ v(xtb.xdut.tap9) v(xtb.xdut.tap10) v(xtb.xdut.tap11) v(xtb.xdut.tap12) v(xtb.xdut.tap13) v(xtb.xdut.tap14) v(xtb.xdut.tap15) v(xtb.xdut.tap16)
+ v(xtb.xdut.tap17) v(xtb.xdut.tap18) v(xtb.xdut.tap19) v(xtb.xdut.tap20) v(xtb.xdut.tap21) v(xtb.xdut.tap22) v(xtb.xdut.tap23) v(xtb.xdut.tap24)
+ v(xtb.xdut.tap25) v(xtb.xdut.tap26) v(xtb.xdut.tap27) v(xtb.xdut.tap28) v(xtb.xdut.tap29) v(xtb.xdut.tap30) v(xtb.xdut.tap31)

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* Up to the capture clock of conversion 12 at slow_cold
let tstop = 144n
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "settle: transient stopped early at $&time[last] s"
  quit 1
end
wrdata waves.txt all
rusage all
.endc
.end
