* Line array, SIG hold and clock for the model: arrival times against the varactor biases
* The command that runs this deck writes sources.spice, the clock source
* (clksrc) and the bias sources on VC, VCN, VCREF and VCNREF, each held while
* a launched edge runs through the part of its row that is read, and sets
* tstop.

.include bench/lib/supply.spice
.include bench/lib/arrival_loads.spice
.include sources.spice

* Supply and clock from a kit buffer
vsupply src 0 {vdd}
xsupply src vdd 0 bench_supply
vbuffer vbuf 0 {vdd}
xclkbuf clk clksrc vbuf 0 sg13g2_buf_4

* Blocks between the clock pin and the comparator inputs
xclock vdd 0 clk done launch capclk dclk pundel_clock
xlines vdd 0 launch vc vcn vcref vcnref send clr tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 done pundel_lines
xsig vdd 0 send clr sig pundel_sighold
xloads vdd 0 sig capclk d0 d1 d2 d3 d4 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 arrival_loads

* Wire loads as in the top level
xwlaunch launch 0 cparasitic c=20f
xwsig sig 0 cparasitic c=60f
xwtap1 tap1 0 cparasitic c=5f
xwtap2 tap2 0 cparasitic c=5f
xwtap3 tap3 0 cparasitic c=5f
xwtap4 tap4 0 cparasitic c=5f
xwtap5 tap5 0 cparasitic c=5f
xwtap6 tap6 0 cparasitic c=5f
xwtap7 tap7 0 cparasitic c=5f
xwtap8 tap8 0 cparasitic c=5f
xwtap9 tap9 0 cparasitic c=5f
xwtap10 tap10 0 cparasitic c=5f
xwtap11 tap11 0 cparasitic c=5f
xwtap12 tap12 0 cparasitic c=5f
xwtap13 tap13 0 cparasitic c=5f
xwtap14 tap14 0 cparasitic c=5f
xwtap15 tap15 0 cparasitic c=5f
xwtap16 tap16 0 cparasitic c=5f
xwtap17 tap17 0 cparasitic c=5f
xwtap18 tap18 0 cparasitic c=5f
xwtap19 tap19 0 cparasitic c=5f
xwtap20 tap20 0 cparasitic c=5f
xwtap21 tap21 0 cparasitic c=5f
xwtap22 tap22 0 cparasitic c=5f
xwtap23 tap23 0 cparasitic c=5f
xwtap24 tap24 0 cparasitic c=5f
xwtap25 tap25 0 cparasitic c=5f
xwtap26 tap26 0 cparasitic c=5f
xwtap27 tap27 0 cparasitic c=5f
xwtap28 tap28 0 cparasitic c=5f
xwtap29 tap29 0 cparasitic c=5f
xwtap30 tap30 0 cparasitic c=5f
xwtap31 tap31 0 cparasitic c=5f

.option klu trtol=20
.save v(clk) v(launch) v(send) v(sig) v(clr) v(done) v(capclk) v(dclk) v(vc) v(vcn)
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
  echo "lines_sweep: transient stopped early"
  quit 1
end
wrdata sweep.txt all
rusage all
.endc
.end
