* PUNDEL supply power at 100 MS/s with the encoder as kit cells
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/encoder_gates.spice
.include ip/pundel.spice

* A ramp over the +-50 mV range keeps the encoder busy.
vinput vcmd 0 pwl(0 -0.05 80n 0.05)
vrange rngcmd 0 1
vreset rstcmd 0 pwl(0 0 1n 0 1.1n 1)
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply vdd inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel_environment first=0.5n
xdut vdd 0 inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel

.option klu trtol=20
.save i(vsupply)

* Average over two clock periods after the 50 ns warm-up
.tran 39.7p 80n
.meas tran supply_current avg i(vsupply) from=60n to=80n
.meas tran power_mw param='-supply_current*vdd*1000'
.end
