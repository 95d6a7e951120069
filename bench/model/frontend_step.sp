* Front-end step responses for the model, with the line array's varactors and wiring as a static load
* The command that runs this deck writes load.spice (subcircuit lines_load,
* the varactor gates and wiring of the drawn array on each bias, half of the
* line nodes high and half low as in a running line) and input.spice (the
* valley current and the RNG command), and sets tstop.

.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include load.spice
.include input.spice

vsupply src 0 {vdd}
xsupply src vddp 0 bench_supply
xbias vddp 0 pb nb pundel_bias
xfront vddp 0 inp inn rng pb nb vc vcn vcref vcnref pundel_frontend
xload vc vcn vcref vcnref vddp 0 lines_load

* Input through the sense resistor, RNG from a kit buffer
xsense inp inn hot sense_resistor
vbuffer vbuf 0 {vdd}
xrngbuf rng rngsrc vbuf 0 sg13g2_buf_1

.save v(inp) v(inn) v(rng) v(vc) v(vcn) v(vcref) v(vcnref)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran $&tmax $&tstop
let last = length(time) - 1
if time[last] < tstop - 1p
  echo "frontend_step: transient stopped early"
  quit 1
end
let vin = v(inp) - v(inn)
wrdata steps.txt vin v(rng) v(vc) v(vcn) v(vcref) v(vcnref)
rusage all
.endc
.end
