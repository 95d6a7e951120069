* Tap spacing of the line array, both rows biased alike
.include ip/pundel_lines.spice

* Bias halfway across each varactor's window at typical; VCREF and VCNREF take the same nodes
.param vc=0.35 vcn=0.55

vsupply vdd 0 {vdd}
vbiasp vc 0 {vc}
vbiasn vcn 0 {vcn}
vclock clk 0 pulse(0 {vdd} 0.2n 50p 50p 40n 80n)

* LAUNCH driver as in pundel_clock
xr1n clkb clk 0 0 sg13_lv_nmos w=0.6u l=0.13u
xr1p clkb clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xr2n launch clkb 0 0 sg13_lv_nmos w=1.2u l=0.13u
xr2p launch clkb vdd vdd sg13_lv_pmos w=2.4u l=0.13u

xlines vdd 0 launch vc vcn vc vcn send clr tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 done pundel_lines

* Latch clock loads, and the same on SEND, CLR and DONE
ct1 tap1 0 8f
ct2 tap2 0 8f
ct3 tap3 0 8f
ct4 tap4 0 8f
ct5 tap5 0 8f
ct6 tap6 0 8f
ct7 tap7 0 8f
ct8 tap8 0 8f
ct9 tap9 0 8f
ct10 tap10 0 8f
ct11 tap11 0 8f
ct12 tap12 0 8f
ct13 tap13 0 8f
ct14 tap14 0 8f
ct15 tap15 0 8f
ct16 tap16 0 8f
ct17 tap17 0 8f
ct18 tap18 0 8f
ct19 tap19 0 8f
ct20 tap20 0 8f
ct21 tap21 0 8f
ct22 tap22 0 8f
ct23 tap23 0 8f
ct24 tap24 0 8f
ct25 tap25 0 8f
ct26 tap26 0 8f
ct27 tap27 0 8f
ct28 tap28 0 8f
ct29 tap29 0 8f
ct30 tap30 0 8f
ct31 tap31 0 8f
cs send 0 8f
cc clr 0 8f
cd done 0 8f

* One launched edge; a missing edge fails its measure and every figure after it.
* The run stops off the 20 ps grid that ngspice's steps settle on, because a stop
* time on that grid leaves a last step of a few ulp, which fails as too small.
.control
tran 5p 36.01n 0 20p
let arrival = vector(31)
let k = 1
while k <= 31
  meas tran at when v(tap$&k)='vdd/2' rise=1
  let arrival[k - 1] = at
  let k = k + 1
end
meas tran send_at when v(send)='vdd/2' rise=1
meas tran clr_at when v(clr)='vdd/2' rise=1
meas tran done_at when v(done)='vdd/2' rise=1
let spacing = arrival[1,30] - arrival[0,29]
let spacing_ps = mean(spacing) * 1e12
let spread_pct = (vecmax(spacing) - vecmin(spacing)) / mean(spacing) * 100
let send_to_tap16_ps = (send_at - arrival[15]) * 1e12
let clr_to_send_ns = (send_at - clr_at) * 1e9
let tap31_to_done_ns = (done_at - arrival[30]) * 1e9
print spacing_ps spread_pct send_to_tap16_ps clr_to_send_ns tap31_to_done_ns
.endc
.end
