* PUNDEL static transfer on the +-200 mV range, read in steady state from a staircase of fifteen levels
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param lsb=12.5m rng=0
.include bench/lib/staircase.spice
.end
