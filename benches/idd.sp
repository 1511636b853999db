orcbiquad supply current and output offset, test mode off, then power-down and wake-up
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

.param units3=6 units4=6

vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 t32 t33 t40 t41 t42 t43 0 0 0 0 0 0 0 0 0 pd 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f

* unit counts, thermometer on units 4 to 7
vt30 t30 0 {units3 > 4 ? vdd : 0}
vt31 t31 0 {units3 > 5 ? vdd : 0}
vt32 t32 0 {units3 > 6 ? vdd : 0}
vt33 t33 0 {units3 > 7 ? vdd : 0}
vt40 t40 0 {units4 > 4 ? vdd : 0}
vt41 t41 0 {units4 > 5 ? vdd : 0}
vt42 t42 0 {units4 > 6 ? vdd : 0}
vt43 t43 0 {units4 > 7 ? vdd : 0}

* power-down pulse, 10 ns edges through 1 kohm
* A few microseconds bring every line to its power-down level, and the wake-up
* then starts as it would after any longer pulse. Only the integrators' hold
* charge depends on the pulse length, and its drift over a long pulse comes
* from the leakage at the operating point, not from this transient.
vpd pd_drive 0 pwl(0 0 10u 0 10.01u {vdd} 14u {vdd} 14.01u 0)
rpd pd_drive pd 1k

* supply current meter, 0.1 us, against the solver's step-to-step ringing
fmeter 0 meter vsupply 1
rmeter meter 0 1
cmeter meter 0 100n

* saved vectors
.save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm) i(vsupply) v(meter) v(xdut.wake) v(vdd)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1

* From the operating point: the start-up itself is the powerup bench's, and a
* power-up here would spend most of the run in the common modes' recovery.
* The run goes on 86 us after pd falls: after wake falls, the cmfb integrators'
* mirror gates recharge from the rails on their own tail current, and both common
* modes leave vcm and come back only once they have.
tran 20n 100u
meas tran iavg avg i(vsupply) from=5u to=10u
let vd = v(outp)-v(outn)
meas tran vos avg vd from=5u to=10u
let idd_ua = -iavg*1e6
let vos_out_mv = vos*1e3
echo "idd_ua = $&idd_ua"
echo "vos_out_mv = $&vos_out_mv"

* power-down, the last microsecond of the pulse
meas tran ipd avg v(meter) from=13u to=14u
let idd_powerdown_ua = -ipd*1e6
echo "idd_powerdown_ua = $&idd_powerdown_ua"

* wake-up, the last time that any of the three leaves its window
* The sequence must also have ended: with the four nodes still tied and the
* integrators held, the supply current, the common modes and an offset near zero
* already sit in their windows.
let sequence_error = v(xdut.wake)/(v(vdd)/2)
let supply_error = abs(v(meter)/iavg - 1)/0.01
let cm1_error = abs((v(outp)+v(outn))/2 - v(vcm))/10m
let cm2_error = abs((v(xdut.v2p)+v(xdut.v2n))/2 - v(vcm))/10m
let output_error = abs(vd - vos)/2m
let worst_two = (cm1_error + cm2_error + abs(cm1_error - cm2_error))/2
let worst_three = (worst_two + output_error + abs(worst_two - output_error))/2
let worst_four = (worst_three + supply_error + abs(worst_three - supply_error))/2
let worst = (worst_four + sequence_error + abs(worst_four - sequence_error))/2
meas tran worst_end find worst at=99.9u
if worst_end < 1
  meas tran woken when worst=1 fall=last from=14u to=99.9u
  let wake_time_us = (woken - 14u)*1e6
  echo "wake_time_us = $&wake_time_us"
else

* not awake by the end: the time from pd falling to the end is a lower bound,
* printed so that the row fails on a figure rather than on a missing one
  let wake_time_us = (99.9u - 14u)*1e6
  echo "wake_time_us = $&wake_time_us"
  echo "not awake at 99.9 us, worst window ratio $&worst_end"
end
.endc
.end
