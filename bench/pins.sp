* PUNDEL input pin capacitance at 10 MHz, for the datasheet
.include bench/lib/supply.spice
.include bench/lib/encoder_gates.spice
.include ip/pundel.spice

* Every input held at its idle level through a 0 V meter; one at a time
* carries 1 mV of AC, and its capacitance is the meter's imaginary current.
vsupply src 0 {vdd}
xsupply src vdd 0 bench_supply
vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vclk clk 0 dc 0 ac 0
vrng rng 0 dc {vdd} ac 0
vrst rst_n 0 dc {vdd} ac 0
vvref vref 0 dc 0.6 ac 0
xdut vdd 0 inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cdclk dclk 0 10f

.option klu
.control
foreach pin inp inn clk rng rst vref
  alter v$pin ac = 1m
  ac lin 1 10meg 10meg
  let c_ff = -imag(i(v$pin))/(2*pi*10meg*1m)*1e15
  echo "cin_ff_$pin = $&c_ff"
  alter v$pin ac = 0
  destroy all
end
.endc
.end
