orcbiquad supply current and output offset, test mode off
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t3on t3on 0 0 t4on t4on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
et3 t3on 0 vdd 0 1
et4 t4on 0 vdd 0 1
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save v(outp) v(outn) i(vsupply)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1

* From the operating point: the start-up itself is the powerup bench's, and a
* power-up here would spend most of the run in the common modes' recovery.
tran 20n 20u
meas tran iavg avg i(vsupply) from=10u to=20u
let vd = v(outp)-v(outn)
meas tran vos avg vd from=10u to=20u
let idd_ua = -iavg*1e6
let vos_out_mv = vos*1e3
echo "idd_ua = $&idd_ua"
echo "vos_out_mv = $&vos_out_mv"
.endc
.end
