orcbiquad ac centre frequency at unit counts n3 and n4
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 t32 t33 t40 t41 t42 t43 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f

* thermometer pins from the unit counts
vt30 t30 0 {n3 > 4 ? vdd : 0}
vt31 t31 0 {n3 > 5 ? vdd : 0}
vt32 t32 0 {n3 > 6 ? vdd : 0}
vt33 t33 0 {n3 > 7 ? vdd : 0}
vt40 t40 0 {n4 > 4 ? vdd : 0}
vt41 t41 0 {n4 > 5 ? vdd : 0}
vt42 t42 0 {n4 > 6 ? vdd : 0}
vt43 t43 0 {n4 > 7 ? vdd : 0}

* saved vectors
.save v(outp) v(outn)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
ac dec 200 200k 20meg
let hm = mag(v(outp)-v(outn))
let slope = deriv(hm)
meas ac f0_hz when slope=0 fall=1
.endc
.end
