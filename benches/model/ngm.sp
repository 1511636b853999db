ngm large-signal curve on node 1, powered, on the filter's bias lines
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice

* the filter at its nominal code supplies the bias lines
vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f
ecm cmb 0 vcm 0 1

* ngm on, node 1 ramped, node 2 held
xngm k1p k1n k2p k2n vdd 0 xdut.vbn 0 0 vdd 0 ngm
vdrive drive 0 pwl(0 0 1u -0.4 2u -0.4 12u 0.4)
ek1px k1px cmb drive 0 0.5
ek1nx k1nx cmb drive 0 -0.5
vk1p k1px k1p 0
vk1n k1nx k1n 0
vk2p k2p cmb 0
vk2n k2n cmb 0

* saved vectors
.save v(drive) i(vk1p) i(vk1n)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
set wr_singlescale

* The ramp's 60 kV/s charges the pair's gate capacitance by a few nA, an even
* offset that the model's odd part drops.
tran 10n 12u 0 20n
let vd = v(drive)
let id = (i(vk1p)-i(vk1n))/2
wrdata ngm_curve.txt vd id
.endc
.end
