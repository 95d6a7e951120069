* pundel_frontend: degenerated PMOS pair, INP current folded onto two threshold-referenced varactor biases, half-scale replica

.subckt pundel_frontend VDD VSS INP INN RNG PB NB VC VCN VCREF VCNREF

* Tail line
xnb PT NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ; one NB unit into PT
xpd PT PT VDD VDD sg13_lv_pmos w=40u l=2u ng=5 ; tail density, each tail carries 8.8 times this current

* Steal line
xpbs STEAL PB VDD VDD sg13_lv_pmos w=8u l=2u ng=2 ; two PB units
xsd STEAL STEAL VSS VSS sg13_lv_nmos w=110u l=2u ng=11 ; steal density
xrx STEAL VSS VSS rppd w=1u l=47u ; 12 kohm, follows V(STEAL) rather than the core current

* Range switch buffer
* The pin sees one small gate. RNGI and RNGB drive the switch gates.
xrip RNGX RNG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; about 5 fF on the pin
xrin RNGX RNG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; half the PMOS
xr2p RNGI RNGX VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; 2400 um of NMOS switch gate in about 1 ns
xr2n RNGI RNGX VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; half the PMOS
xr3p RNGB RNGI VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ; 2400 um of PMOS switch gate
xr3n RNGB RNGI VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; half the PMOS

* Tails
xtp SP PT VDD VDD sg13_lv_pmos w=352u l=2u ng=44 ; about 300 uA at typ, 704 um2 and L=2u for matching
xtn SN PT VDD VDD sg13_lv_pmos w=352u l=2u ng=44 ; matches xtp

* Input pair
* The INN drain goes straight to VSS, because INN reaches -0.28 V in
* ringing and no fold node is low enough there. The INP gate never moves,
* so its drain carries the fold.
xmp FOLD INP SP VDD sg13_lv_pmos w=400u l=0.5u ng=40 ; gm/Id 15 at 300 uA, 200 um2 for 0.16 mV sigma
xmn VSS INN SN VDD sg13_lv_pmos w=400u l=0.5u ng=40 ; matches xmp

* Degeneration and range switch
xr200 SP SN VSS rppd w=2u l=16.6u ; 2.2 kohm, trims the 200 mV gain
xr50a SP MA VSS rppd w=4u l=1.94u ; 143 ohm, half of R50, trims the 50 mV gain
xr50b MB SN VSS rppd w=4u l=1.94u ; other half of R50
xtgp MA RNGB MB MA sg13_lv_pmos w=1600u l=0.13u ng=160 ; Ron under 2% of the 50 mV degeneration at slow_cold
xtgn MA RNGI MB VSS sg13_lv_nmos w=1600u l=0.13u ng=160 ; same gate area as xtgp

* Fold
* The steal takes about two thirds of the INP current, so FOLD carries
* about 85 uA at zero input and stays below the INP device's knee. The
* steal line's trend holds the fold current within 10 % over the corners.
xfd FOLD FOLD VSS VSS sg13_lv_nmos w=40u l=1u ng=8 ; W/L=40 puts FOLD near 0.3 V; L=1u, as every gate on FOLD, keeps its pole under 1 ns
xst FOLD STEAL VSS VSS sg13_lv_nmos w=400u l=2u ng=40 ; 200 uA at typ, 800 um2 for 0.15 mV sigma; its gate is static, so L=2u costs FOLD only drain
xfm MIRROR FOLD VSS VSS sg13_lv_nmos w=20u l=1u ng=4 ; half of the fold current into the PMOS mirror
xmd MIRROR MIRROR VDD VDD sg13_lv_pmos w=24u l=0.5u ng=12 ; L=0.5u on every gate of MIRROR and RMIRROR keeps the MIRROR pole under 1 ns

* VCN, gates of the NMOS varactors
* VCN sits on an NMOS diode of the varactor's length, so its window
* follows the NMOS threshold over the corners. The fold current is taken
* out of VCN and twice its zero-input value, copied from the replica, is
* put back, so the diode current rises with the input and sits at a fold
* current, not a bias current, at zero input.
xfn VCN FOLD VSS VSS sg13_lv_nmos w=31u l=1u ng=8 ; 0.78 of the fold current out of VCN, sets the VCN swing with xrn
xbn VCN RMIRROR VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 ; 1.6 times the zero-input xfn current back in, from the replica
xrn VCN LN VSS rppd w=2u l=58.5u ; 7.6 kohm, sets the VCN swing with xfn
xcn LN VSS VCN VDD sg13_lv_pmos w=1u l=1u ng=2 ; conducts more as VCN rises, which bends VCN against the line
xdn LN LN VSS VSS sg13_lv_nmos w=80u l=1u ng=8 ; the varactor's length, so LN follows its threshold

* VC, gates of the PMOS varactors
* VC hangs below a PMOS diode of the varactor's length, so its window
* follows VDD - |Vth_p|. The mirrored fold current goes into VC and its
* zero-input value is taken out again, so the current in xrp changes sign
* at zero input. At slow_cold VC reaches 0.16 V at +FS, which is all the
* headroom xsa has.
xdp LP LP VDD VDD sg13_lv_pmos w=300u l=0.5u ng=30 ; the varactor's length, so LP follows its threshold
xls LP RFOLD VSS VSS sg13_lv_nmos w=25u l=1u ng=10 ; standing current, so the diode stays on at -FS
xrp LP VC VSS rppd w=2u l=58.5u ; 7.6 kohm, as xrn
xcp LP VDD VC VSS sg13_lv_nmos w=0.6u l=1u ng=2 ; conducts more as VC falls, which bends VC against the line
xmo VC MIRROR VDD VDD sg13_lv_pmos w=51u l=0.5u ng=12 ; 1.06 times the fold current into VC, sets the VC swing with xrp
xsa VC RFOLD VSS VSS sg13_lv_nmos w=60u l=1u ng=12 ; its zero-input value and 60 % more out again, from the replica

* Replica at zero input
* A quarter-scale copy of the pair and the fold, and a half-scale copy of
* both output stages, so that the systematic offset of the asymmetric
* drains and mirrors shifts the reference biases as it shifts VC and VCN.
* The output stages stay at half scale so that the longer reference line
* does not see a much weaker bias. RFOLD and RMIRROR also set the signal
* path's zero-input currents. A gain trim must change the replica's
* degeneration along with R50 and R200.
xtpr RSP PT VDD VDD sg13_lv_pmos w=88u l=2u ng=11 ; quarter of xtp
xtnr RSN PT VDD VDD sg13_lv_pmos w=88u l=2u ng=11 ; quarter of xtn
xmpr RFOLD VSS RSP VDD sg13_lv_pmos w=100u l=0.5u ng=10 ; quarter of xmp
xmnr VSS VSS RSN VDD sg13_lv_pmos w=100u l=0.5u ng=10 ; quarter of xmn
xrr200a RSP RX VSS rppd w=1u l=16.6u ; twice R200
xrr200b RX RSN VSS rppd w=1u l=16.6u ; twice R200
xrr50a RSP RMA1 VSS rppd w=2u l=1.94u ; R50
xrr50c RMA1 RMA VSS rppd w=2u l=1.94u ; R50
xrr50b RMB RMB1 VSS rppd w=2u l=1.94u ; R50
xrr50d RMB1 RSN VSS rppd w=2u l=1.94u ; R50
xrtgp RMA RNGB RMB RMA sg13_lv_pmos w=400u l=0.13u ng=40 ; quarter of xtgp
xrtgn RMA RNGI RMB VSS sg13_lv_nmos w=400u l=0.13u ng=40 ; quarter of xtgn
xfdr RFOLD RFOLD VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ; quarter of xfd
xstr RFOLD STEAL VSS VSS sg13_lv_nmos w=100u l=2u ng=10 ; quarter of xst
xfmr RMIRROR RFOLD VSS VSS sg13_lv_nmos w=5u l=1u ng=1 ; quarter of xfm
xmdr RMIRROR RMIRROR VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 ; quarter of xmd
xfnr VCNREF RFOLD VSS VSS sg13_lv_nmos w=15.5u l=1u ng=4 ; half of xfn
xbnr VCNREF RMIRROR VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6 ; half of xbn
xrnra VCNREF RLN VSS rppd w=2u l=58.5u ; twice xrn
xrnrb RLN RLNB VSS rppd w=2u l=58.5u ; twice xrn
xcnr RLNB VSS VCNREF VDD sg13_lv_pmos w=0.5u l=1u ng=1 ; half of xcn
xdnr RLNB RLNB VSS VSS sg13_lv_nmos w=40u l=1u ng=4 ; half of xdn
xdpr RLP RLP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=15 ; half of xdp
xlsr RLP RFOLD VSS VSS sg13_lv_nmos w=12.5u l=1u ng=5 ; half of xls, fingers as xls
xrpra RLP RLPB VSS rppd w=2u l=58.5u ; twice xrp
xrprb RLPB VCREF VSS rppd w=2u l=58.5u ; twice xrp
xcpr RLP VDD VCREF VSS sg13_lv_nmos w=0.3u l=1u ng=1 ; half of xcp
xmor VCREF RMIRROR VDD VDD sg13_lv_pmos w=25.5u l=0.5u ng=6 ; half of xmo at zero input
xsar VCREF RFOLD VSS VSS sg13_lv_nmos w=30u l=1u ng=6 ; half of xsa

.ends pundel_frontend
