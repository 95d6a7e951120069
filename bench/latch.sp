* pundel_latch: sampling offset and resolution against a SIG edge near its tap edge
.include ip/pundel_latch.spice

vsupply vdd 0 {vdd}
vreference vrefsrc 0 0.6
rreference vrefsrc vref 2k
cdecouple vref 0 3p

* Tap edge through a tap driver's output stage, SIG through an inverter of the
* SIG buffer's size with 31 latch inputs' worth of wire
vtap tapsrc 0 pulse(0 {vdd} 1n 60p 60p 4n 10n)
xtn tapb tapsrc 0 0 sg13_lv_nmos w=0.6u l=0.13u
xtp tapb tapsrc vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xcn tap tapb 0 0 sg13_lv_nmos w=0.6u l=0.13u
xcp tap tapb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
vsig sigsrc 0 pulse({vdd} 0 1n 60p 60p 4n 10n)
xsn sig sigsrc 0 0 sg13_lv_nmos w=2.4u l=0.13u
xsp sig sigsrc vdd vdd sg13_lv_pmos w=4.8u l=0.13u
csig sig 0 60f

xdut vdd 0 tap sig vref q pundel_latch
cq q 0 2f

* Q is started low for every run, because the operating point can leave the
* set-reset latch in either state, and a 1 must then come from a decision.
.ic v(q)=0

.csparam half={vdd/2}
.csparam supply={vdd}

* SIG edge from 200 ps before to 400 ps after the tap edge, in 20 ps steps
.control
let shift = vector(31)*20p - 200p
let bit = shift*0
let resolve_ps = shift*0
let index = 0
while index < length(shift)
  let moment = 1n + shift[index]
  alter @vsig[pulse] = [ $&supply 0 $&moment 60p 60p 4n 10n ]
  tran 5p 3n
  meas tran tap_at when v(tap)=$&half rise=1
  meas tran q_final find v(q) at=2.9n
  if q_final > half
    let bit[index] = 1
    meas tran q_at when v(q)=$&half cross=last
    let resolve_ps[index] = (q_at - tap_at)*1e12
  end
  destroy all
  let index = index + 1
end
print shift bit resolve_ps

* The latch reads 1 while SIG comes more than its sampling offset after the tap
let first = -1
let index = length(shift) - 1
while index >= 0
  if bit[index] > 0
    let first = index
  else
    let index = -1
  end
  let index = index - 1
end
if first < 1
  echo "latch: the bits do not change from 0 to 1 once over the sweep"
  quit 1
end
let sampling_ps = (shift[first] + shift[first - 1])/2*1e12
let resolve_max_ps = vecmax(resolve_ps)
echo "sampling_ps = $&sampling_ps"
echo "resolve_max_ps = $&resolve_max_ps"
rusage all
.endc
.end
