* Loads of the comparators and the encoder, for benches that read arrival times only

* One comparator's input devices with the sizes of pundel_latch: the tail and
* the four precharge devices on its tap, the SIG device on SIG. Their other
* terminals sit where the latch holds them while it waits for its tap.
.subckt latch_inputs VDD VSS CK IN
xtail VSS CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
xprecharge VDD CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=4
xinput VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends latch_inputs

* The 31 comparators, the encoder's clock pins and the output pins held low
.subckt arrival_loads VDD VSS SIG CAPCLK D0 D1 D2 D3 D4 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
xtap1 VDD VSS TAP1 SIG latch_inputs
xtap2 VDD VSS TAP2 SIG latch_inputs
xtap3 VDD VSS TAP3 SIG latch_inputs
xtap4 VDD VSS TAP4 SIG latch_inputs
xtap5 VDD VSS TAP5 SIG latch_inputs
xtap6 VDD VSS TAP6 SIG latch_inputs
xtap7 VDD VSS TAP7 SIG latch_inputs
xtap8 VDD VSS TAP8 SIG latch_inputs
xtap9 VDD VSS TAP9 SIG latch_inputs
xtap10 VDD VSS TAP10 SIG latch_inputs
xtap11 VDD VSS TAP11 SIG latch_inputs
xtap12 VDD VSS TAP12 SIG latch_inputs
xtap13 VDD VSS TAP13 SIG latch_inputs
xtap14 VDD VSS TAP14 SIG latch_inputs
xtap15 VDD VSS TAP15 SIG latch_inputs
xtap16 VDD VSS TAP16 SIG latch_inputs
xtap17 VDD VSS TAP17 SIG latch_inputs
xtap18 VDD VSS TAP18 SIG latch_inputs
xtap19 VDD VSS TAP19 SIG latch_inputs
xtap20 VDD VSS TAP20 SIG latch_inputs
xtap21 VDD VSS TAP21 SIG latch_inputs
xtap22 VDD VSS TAP22 SIG latch_inputs
xtap23 VDD VSS TAP23 SIG latch_inputs
xtap24 VDD VSS TAP24 SIG latch_inputs
xtap25 VDD VSS TAP25 SIG latch_inputs
xtap26 VDD VSS TAP26 SIG latch_inputs
xtap27 VDD VSS TAP27 SIG latch_inputs
xtap28 VDD VSS TAP28 SIG latch_inputs
xtap29 VDD VSS TAP29 SIG latch_inputs
xtap30 VDD VSS TAP30 SIG latch_inputs
xtap31 VDD VSS TAP31 SIG latch_inputs
ccapclk CAPCLK VSS 105f
rd0 D0 VSS 1meg
rd1 D1 VSS 1meg
rd2 D2 VSS 1meg
rd3 D3 VSS 1meg
rd4 D4 VSS 1meg
.ends arrival_loads
