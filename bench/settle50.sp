* PUNDEL settling after full-scale steps up and down on the +-50 mV range
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include bench/lib/testbench.spice
.include bench/lib/arrival_loads.spice
.include ip/pundel.spice

.param full=0.05 first=0.5n period=10n tmax=39.7p tring=1 tring2=1
vrange rngcmd 0 1
.include bench/lib/settle.spice
.end
