* The converter up to its comparators on the bench's pins, with the comparators and the encoder as loads
* Used by the benches that read arrival times only; the deck sets the input and range commands.
vreset rstcmd 0 1
vsupply vsupply 0 {vdd}
xtb vcmd rngcmd rstcmd vsupply vdd inp inn rng clk vref rst_n d0 d1 d2 d3 d4 dclk pundel_environment first={first} period={period} tring={tring} tring2={tring2}
xdut vdd 0 inp inn rng clk vref launch sig capclk dclk vc vcn vcref vcnref tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ pundel_core
xloads vdd 0 sig capclk d0 d1 d2 d3 d4 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 arrival_loads

.option klu
* The largest steps (19.7 ps, 39.7 ps) are kept off the 10 ps grid of the
* clock and input edges: a step that ends within a rounding error of such an
* edge leaves a last step of 1e-23 s, which ngspice stops on as too small.
.csparam tmax={tmax}
.csparam supply={vdd}
.csparam first={first}
.csparam period={period}
