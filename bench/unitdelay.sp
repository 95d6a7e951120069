* Delay of the line unit against its varactor biases, referred to their diode levels
.include ip/pundel_lines.spice

vsupply vdd 0 {vdd}
vlaunch in 0 pulse(0 {vdd} 0.2n 50p 50p 8n 20n)

* Diode levels as in the front end: VDD less a PMOS diode of the PMOS
* varactor's length, and an NMOS diode of the NMOS varactor's length, each at
* 10 uA and a W/L of 40 and 20. E is the bias's distance from its level,
* towards more inversion.
xdp lp lp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
ilp lp 0 10u
xdn ln ln 0 0 sg13_lv_nmos w=20u l=1u ng=2
iln vdd ln 10u
ep vp lp vep 0 -1
en vn ln ven 0 1
vep vep 0 0
ven ven 0 0

* Launch buffer as in pundel_clock
xl1n inb in 0 0 sg13_lv_nmos w=0.6u l=0.13u
xl1p inb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xl2n n0 inb 0 0 sg13_lv_nmos w=1.2u l=0.13u
xl2p n0 inb vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* Twelve units with tap loads, read over units 3 to 9
xu1 n0 n1 vp vn vdd 0 pundel_lines_unit
xu2 n1 n2 vp vn vdd 0 pundel_lines_unit
xu3 n2 n3 vp vn vdd 0 pundel_lines_unit
xu4 n3 n4 vp vn vdd 0 pundel_lines_unit
xu5 n4 n5 vp vn vdd 0 pundel_lines_unit
xu6 n5 n6 vp vn vdd 0 pundel_lines_unit
xu7 n6 n7 vp vn vdd 0 pundel_lines_unit
xu8 n7 n8 vp vn vdd 0 pundel_lines_unit
xu9 n8 n9 vp vn vdd 0 pundel_lines_unit
xu10 n9 n10 vp vn vdd 0 pundel_lines_unit
xu11 n10 n11 vp vn vdd 0 pundel_lines_unit
xu12 n11 n12 vp vn vdd 0 pundel_lines_unit
xt3 n3 t3 vdd 0 pundel_lines_tap
xt4 n4 t4 vdd 0 pundel_lines_tap
xt5 n5 t5 vdd 0 pundel_lines_tap
xt6 n6 t6 vdd 0 pundel_lines_tap
xt7 n7 t7 vdd 0 pundel_lines_tap
xt8 n8 t8 vdd 0 pundel_lines_tap
xt9 n9 t9 vdd 0 pundel_lines_tap

* Both biases together, E of VCN 0.25 V above E of VC as in the front end's windows
.csparam half={vdd/2}
.control
let epsilon = vector(15)*0.05 - 0.15
let delay_ps = epsilon*0
let index = 0
while index < length(epsilon)
  let ep = epsilon[index]
  let en = epsilon[index] + 0.25
  alter vep dc = $&ep
  alter ven dc = $&en
  tran 5p 6n
  meas tran a3 when v(n3)=$&half rise=1
  meas tran a9 when v(n9)=$&half rise=1
  let delay_ps[index] = (a9 - a3)/6*1e12
  destroy all
  let index = index + 1
end
print epsilon delay_ps
.endc
.end
