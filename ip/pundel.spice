* PUNDEL top level: wires the blocks; included by the benches

* Converter up to the comparators
* Benches that read arrival times only use this part with the comparators'
* input devices as the load, since the 31 latches take a third of the run.
.subckt pundel_core VDD VSS INP INN RNG CLK VREF LAUNCH SIG CAPCLK DCLK VC VCN VCREF VCNREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31

* Bias, front end and clocks
xbias VDD VSS PB NB pundel_bias
xfront VDD VSS INP INN RNG PB NB VC VCN VCREF VCNREF pundel_frontend
xclock VDD VSS CLK DONE LAUNCH CAPCLK DCLK pundel_clock

* Delay lines and SIG
xlines VDD VSS LAUNCH VC VCN VCREF VCNREF SEND CLR TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 DONE pundel_lines
xsig VDD VSS SEND CLR SIG pundel_sighold

* VREF decoupling
xcvref VREF VSS cap_cmim w=50u l=50u ; about 3.7 pF, holds VREF against 31 comparator kicks

* Estimated wire loads of the nets outside the line array
xwlaunch LAUNCH VSS cparasitic c=20f
xwvc VC VSS cparasitic c=20f
xwvcn VCN VSS cparasitic c=20f
xwvcref VCREF VSS cparasitic c=20f
xwvcnref VCNREF VSS cparasitic c=20f
xwsig SIG VSS cparasitic c=60f
xwtap1 TAP1 VSS cparasitic c=5f
xwtap2 TAP2 VSS cparasitic c=5f
xwtap3 TAP3 VSS cparasitic c=5f
xwtap4 TAP4 VSS cparasitic c=5f
xwtap5 TAP5 VSS cparasitic c=5f
xwtap6 TAP6 VSS cparasitic c=5f
xwtap7 TAP7 VSS cparasitic c=5f
xwtap8 TAP8 VSS cparasitic c=5f
xwtap9 TAP9 VSS cparasitic c=5f
xwtap10 TAP10 VSS cparasitic c=5f
xwtap11 TAP11 VSS cparasitic c=5f
xwtap12 TAP12 VSS cparasitic c=5f
xwtap13 TAP13 VSS cparasitic c=5f
xwtap14 TAP14 VSS cparasitic c=5f
xwtap15 TAP15 VSS cparasitic c=5f
xwtap16 TAP16 VSS cparasitic c=5f
xwtap17 TAP17 VSS cparasitic c=5f
xwtap18 TAP18 VSS cparasitic c=5f
xwtap19 TAP19 VSS cparasitic c=5f
xwtap20 TAP20 VSS cparasitic c=5f
xwtap21 TAP21 VSS cparasitic c=5f
xwtap22 TAP22 VSS cparasitic c=5f
xwtap23 TAP23 VSS cparasitic c=5f
xwtap24 TAP24 VSS cparasitic c=5f
xwtap25 TAP25 VSS cparasitic c=5f
xwtap26 TAP26 VSS cparasitic c=5f
xwtap27 TAP27 VSS cparasitic c=5f
xwtap28 TAP28 VSS cparasitic c=5f
xwtap29 TAP29 VSS cparasitic c=5f
xwtap30 TAP30 VSS cparasitic c=5f
xwtap31 TAP31 VSS cparasitic c=5f
.ends pundel_core

.subckt pundel VDD VSS INP INN RNG CLK VREF RST_N D0 D1 D2 D3 D4 DCLK
xcore VDD VSS INP INN RNG CLK VREF LAUNCH SIG CAPCLK DCLK VC VCN VCREF VCNREF TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 pundel_core

* Comparators
xlatch1 VDD VSS TAP1 SIG VREF T1 pundel_latch
xlatch2 VDD VSS TAP2 SIG VREF T2 pundel_latch
xlatch3 VDD VSS TAP3 SIG VREF T3 pundel_latch
xlatch4 VDD VSS TAP4 SIG VREF T4 pundel_latch
xlatch5 VDD VSS TAP5 SIG VREF T5 pundel_latch
xlatch6 VDD VSS TAP6 SIG VREF T6 pundel_latch
xlatch7 VDD VSS TAP7 SIG VREF T7 pundel_latch
xlatch8 VDD VSS TAP8 SIG VREF T8 pundel_latch
xlatch9 VDD VSS TAP9 SIG VREF T9 pundel_latch
xlatch10 VDD VSS TAP10 SIG VREF T10 pundel_latch
xlatch11 VDD VSS TAP11 SIG VREF T11 pundel_latch
xlatch12 VDD VSS TAP12 SIG VREF T12 pundel_latch
xlatch13 VDD VSS TAP13 SIG VREF T13 pundel_latch
xlatch14 VDD VSS TAP14 SIG VREF T14 pundel_latch
xlatch15 VDD VSS TAP15 SIG VREF T15 pundel_latch
xlatch16 VDD VSS TAP16 SIG VREF T16 pundel_latch
xlatch17 VDD VSS TAP17 SIG VREF T17 pundel_latch
xlatch18 VDD VSS TAP18 SIG VREF T18 pundel_latch
xlatch19 VDD VSS TAP19 SIG VREF T19 pundel_latch
xlatch20 VDD VSS TAP20 SIG VREF T20 pundel_latch
xlatch21 VDD VSS TAP21 SIG VREF T21 pundel_latch
xlatch22 VDD VSS TAP22 SIG VREF T22 pundel_latch
xlatch23 VDD VSS TAP23 SIG VREF T23 pundel_latch
xlatch24 VDD VSS TAP24 SIG VREF T24 pundel_latch
xlatch25 VDD VSS TAP25 SIG VREF T25 pundel_latch
xlatch26 VDD VSS TAP26 SIG VREF T26 pundel_latch
xlatch27 VDD VSS TAP27 SIG VREF T27 pundel_latch
xlatch28 VDD VSS TAP28 SIG VREF T28 pundel_latch
xlatch29 VDD VSS TAP29 SIG VREF T29 pundel_latch
xlatch30 VDD VSS TAP30 SIG VREF T30 pundel_latch
xlatch31 VDD VSS TAP31 SIG VREF T31 pundel_latch

* Encoder, defined by the bench as RTL in co-simulation or as kit cells
xencoder VDD VSS CAPCLK RST_N T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 D0 D1 D2 D3 D4 pundel_encoder
.ends pundel
