* Front end characterization: transfer, headroom, supply current and settling
.include bench/lib/supply.spice
.include bench/lib/sense.spice
.include ip/pundel_bias.spice
.include ip/pundel_frontend.spice

* Varactor loads of the lines, static
* Half of the line nodes sit high and half low while LAUNCH is idle. One
* device with a finger for each varactor stands in for each half.
.subckt vc_load VC VDD VSS params: half=40
xhigh VDD VC VDD VDD sg13_lv_pmos w={half*1.6u} l=0.5u ng={half}
xlow VSS VC VSS VDD sg13_lv_pmos w={half*1.6u} l=0.5u ng={half}
xwire VC VSS cparasitic c=60f
.ends vc_load

.subckt vcn_load VCN VDD VSS params: half=40
xhigh VDD VCN VDD VSS sg13_lv_nmos w={half*0.8u} l=1u ng={half}
xlow VSS VCN VSS VSS sg13_lv_nmos w={half*0.8u} l=1u ng={half}
xwire VCN VSS cparasitic c=70f
.ends vcn_load

* Supply, bias and block
vsupply SRC 0 {vdd}
xsupply SRC VDDP 0 bench_supply
vmeter VDDP VDDFE 0
xbias VDDP 0 PB NB pundel_bias
xfront VDDFE 0 INP INN RNG PB NB VC VCN VCREF VCNREF pundel_frontend
xloadvc VC VDDP 0 vc_load half=38
xloadvcn VCN VDDP 0 vcn_load half=38
xloadref VCREF VDDP 0 vc_load half=48
xloadnref VCNREF VDDP 0 vcn_load half=48

* Input and range
* The valley current is pulled out of HOT, so Vin = 10 mohm * I.
xsense INP INN HOT sense_resistor
ivalley HOT 0 dc 0 pwl(0 -5 5n -5 5.1n 5 45n 5 45.1n -5 85n -5 85.1n 5)
vrngsrc RNG 0 {vdd}

.control
set noaskquit
op
let supply = v(src)
set supplyx = $&supply

* Transfer at zero and full scale on both ranges
foreach range 50 200
  if $range = 200
    alter vrngsrc dc = 0
    set low = -20
    set high = 20
  else
    set low = -5
    set high = 5
  end
  dc ivalley -30 30 0.25
  meas dc vc_low find v(vc) at=$low
  meas dc vc_zero find v(vc) at=0
  meas dc vc_high find v(vc) at=$high
  meas dc vcn_low find v(vcn) at=$low
  meas dc vcn_zero find v(vcn) at=0
  meas dc vcn_high find v(vcn) at=$high
  meas dc vcref_zero find v(vcref) at=0
  meas dc vcnref_zero find v(vcnref) at=0
  let vc_swing = vc_low - vc_high
  let vcn_swing = vcn_high - vcn_low
  let vc_offset_mv = 1e3*(vc_zero - vcref_zero)
  let vcn_offset_mv = 1e3*(vcn_zero - vcnref_zero)
  echo "vc_zero_$range = $&vc_zero"
  echo "vc_swing_$range = $&vc_swing"
  echo "vcn_zero_$range = $&vcn_zero"
  echo "vcn_swing_$range = $&vcn_swing"
  echo "vc_offset_mv_$range = $&vc_offset_mv"
  echo "vcn_offset_mv_$range = $&vcn_offset_mv"
  destroy all
end

* Headroom at full scale on +-200 mV, Vds less the model's saturation voltage
* xsa sinks from VC and xbn sources into VCN, so they are the first to run
* out of room at +FS.
alter ivalley dc=-20
op
let pair_margin_low = @n.xfront.xmp.nsg13_lv_pmos[vds] - @n.xfront.xmp.nsg13_lv_pmos[vdss]
let tail_margin_low = @n.xfront.xtn.nsg13_lv_pmos[vds] - @n.xfront.xtn.nsg13_lv_pmos[vdss]
echo "pair_margin_low = $&pair_margin_low"
echo "tail_margin_low = $&tail_margin_low"
alter ivalley dc=20
op
let pair_margin_high = @n.xfront.xmn.nsg13_lv_pmos[vds] - @n.xfront.xmn.nsg13_lv_pmos[vdss]
let tail_margin_high = @n.xfront.xtp.nsg13_lv_pmos[vds] - @n.xfront.xtp.nsg13_lv_pmos[vdss]
let sink_margin_high = @n.xfront.xsa.nsg13_lv_nmos[vds] - @n.xfront.xsa.nsg13_lv_nmos[vdss]
let source_margin_high = @n.xfront.xbn.nsg13_lv_pmos[vds] - @n.xfront.xbn.nsg13_lv_pmos[vdss]
echo "pair_margin_high = $&pair_margin_high"
echo "tail_margin_high = $&tail_margin_high"
echo "sink_margin_high = $&sink_margin_high"
echo "source_margin_high = $&source_margin_high"

* Supply current at zero input, from a transient
alter ivalley dc=0
alter @ivalley[pwl] = [ 0 0 1 0 ]
alter vrngsrc dc = $supplyx
tran 20p 10n
meas tran idd avg i(vmeter) from=5n to=10n
let idd_ua = 1e6*idd
echo "idd_ua = $&idd_ua"

* Full-scale steps on +-50 mV, read on both outputs
alter @ivalley[pwl] = [ 0 -5 5n -5 5.1n 5 45n 5 45.1n -5 85n -5 ]
tran 20p 85n
foreach node vc vcn
  meas tran start find v($node) at=4.9n
  meas tran final find v($node) at=44.9n
  let f63 = start + 0.632*(final - start)
  let f86 = start + 0.8647*(final - start)
  meas tran t63 when v($node)=f63 cross=1
  meas tran t86 when v($node)=f86 cross=1
  meas tran late find v($node) at=25n
  let tau_ns = 1e9*(t86 - t63)
  let error_lsb = 32*abs(late - final)/abs(final - start)
  echo "tau_${node}_ns = $&tau_ns"
  echo "step_error_${node}_lsb = $&error_lsb"
end
rusage all
.endc

.end
