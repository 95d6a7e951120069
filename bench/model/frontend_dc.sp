* Front-end transfer for the model: VC, VCN and their references against the input on both ranges
* The command that runs this deck sets step50 and step200 (half an LSB of
* each range) and reach (the largest input), in amperes of valley current:
* Vin = 10 mohm times the current.

.include bench/lib/supply.spice
.include bench/lib/sense.spice

* Supply, bias and block; the varactor gates draw no DC current
vsupply src 0 {vdd}
xsupply src vddp 0 bench_supply
xbias vddp 0 pb nb pundel_bias
xfront vddp 0 inp inn rng pb nb vc vcn vcref vcnref pundel_frontend

* Input and range
xsense inp inn hot sense_resistor
ivalley hot 0 0
vrange rng 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let low = -reach
dc ivalley $&low $&reach $&step50
let vin = v(inp) - v(inn)
wrdata transfer50.txt vin v(vc) v(vcn) v(vcref) v(vcnref)
alter vrange dc = 0
dc ivalley $&low $&reach $&step200
let vin = v(inp) - v(inn)
wrdata transfer200.txt vin v(vc) v(vcn) v(vcref) v(vcnref)
rusage all
.endc
.end
