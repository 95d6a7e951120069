* PUNDEL static transfer on the +-50 mV range, read in steady state from a staircase of fifteen levels
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param lsb=3.125m rng=1
.include bench/lib/staircase.spice
.end
