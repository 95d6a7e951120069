* PUNDEL's bench: supply, clock, reference, sense resistor and pin loads

* VCMD sets the input (V(INP) - V(INN) follows it at DC), RNGCMD and RSTCMD
* are 0/1 commands for the RNG and RST_N pins, VSUPPLY is the deck's supply
* source node so that the deck can read the converter's own current. The kit
* buffers driving the pins run from a supply of their own. The deck places
* the converter, or the part of it that it needs, on the pins.
.subckt pundel_environment VCMD RNGCMD RSTCMD VSUPPLY VDD INP INN RNG CLK VREF RST_N D0 D1 D2 D3 D4 DCLK
+ params: period=10n duty=0.5 first=5n tring=1 tring2=1

* Supplies
xsupply VSUPPLY VDD 0 bench_supply
vbuffers VBUF 0 {vdd}

* Clock, RNG and RST_N from kit buffers
vclock CLKSRC 0 pulse(0 {vdd} {first} 50p 50p {duty*period-50p} {period})
xclkbuf CLK CLKSRC VBUF 0 sg13g2_buf_4
* Linear sources: a B-source here stopped a long slow_cold run with
* 'timestep too small' on its own branch.
erng RNGSRC 0 RNGCMD 0 {vdd}
xrngbuf RNG RNGSRC VBUF 0 sg13g2_buf_1
erst RSTSRC 0 RSTCMD 0 {vdd}
xrstbuf RST_N RSTSRC VBUF 0 sg13g2_buf_1

* Shared reference line
vreference VREFSRC 0 0.6
rreference VREFSRC VREF 2k

* Sense resistor; 100 A per volt of VCMD gives V(INP) - V(INN) = V(VCMD)
gvalley HOT 0 VCMD 0 100
xsense INP INN HOT sense_resistor
xring INN switching_ringing tedge={tring}
xring2 INN switching_ringing tedge={tring2}

* Pin loads: a flip-flop input and a short wire each
cd0 D0 0 10f
cd1 D1 0 10f
cd2 D2 0 10f
cd3 D3 0 10f
cd4 D4 0 10f
cdclk DCLK 0 10f
.ends pundel_environment
