orcbiquad common modes and ngm reference after power-up at four and eight units
.include ../top/orcbiquad.spice
.include ../top/transducer.spice

* four units in gm3 and eight in gm4 load the two common-mode loops most unevenly
vsupply vdd 0 pwl(0 0 1u {vdd})
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm 0 0 0 0 t4on t4on t4on t4on 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
et4 t4on 0 vdd 0 1
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm) v(xdut.xngm.tg)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
tran 20n 40u uic
let cm1 = (v(outp)+v(outn))/2 - v(vcm)
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2 - v(vcm)
meas tran cm1_lo min cm1 from=30u to=40u
meas tran cm1_hi max cm1 from=30u to=40u
meas tran cm2_lo min cm2 from=30u to=40u
meas tran cm2_hi max cm2 from=30u to=40u
let worst = max(max(abs(cm1_lo), abs(cm1_hi)), max(abs(cm2_lo), abs(cm2_hi)))
let cm_error_mv = worst*1e3
echo "cm_error_mv = $&cm_error_mv"

* ngm tail reference, its diode within 1 mv (about 2 % of current) of the end
meas tran ngm_final find v(xdut.xngm.tg) at=39u
let ngm_error = abs(v(xdut.xngm.tg) - ngm_final)
meas tran ngm_settled when ngm_error=1m cross=last to=39u
let ngm_start_us = (ngm_settled - 1u)*1e6
if ngm_start_us < 0
  let ngm_start_us = 0
end
echo "ngm_start_us = $&ngm_start_us"
.endc
.end
