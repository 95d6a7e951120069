* Clock receiver, line launch driver, capture and output clocks

.subckt pundel_clock VDD VSS CLK DONE LAUNCH CAPCLK DCLK

* CLK receiver and LAUNCH driver
xr1n CLKB CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; light load on the pin
xr1p CLKB CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; twice the NMOS
xr2n LAUNCH CLKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; first units of both lines and the wire
xr2p LAUNCH CLKB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; twice the NMOS

* Capture clock for the encoder registers
xd1n DONEB DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; fanout of about 3
xd1p DONEB DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; twice the NMOS
xd2n CAPCLK DONEB VSS VSS sg13_lv_nmos w=2u l=0.13u ; 38 flip-flop clock pins and their wire
xd2p CAPCLK DONEB VDD VDD sg13_lv_pmos w=4u l=0.13u ; twice the NMOS

* Output clock, the inverse of CAPCLK
* D changes just after CAPCLK rises, so DCLK rises half a period later, in the
* middle of D's eye, and a receiver clocks D on that edge.
xo1n DCLKA DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; same load on DONE as before
xo1p DCLKA DONE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; twice the NMOS
xo2n DCLKB DCLKA VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; added stage: three inversions make DCLK rise mid-eye
xo2p DCLKB DCLKA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; twice the NMOS
xo3n DCLK DCLKB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; 10 fF pin load and the wire
xo3p DCLK DCLKB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; twice the NMOS
.ends pundel_clock
