orcbiquad sense-network loss against gm2 at 2 mhz
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

* the filter at its nominal code supplies the bias lines
vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f
ecm cmb 0 vcm 0 1

* one sense network, driven differentially about vcm
xcm sp sn vcm vcmfb xdut.vbnloop 0 0 vdd 0 cmfb
vsp sp cmb dc 0 ac 0.5
vsn sn cmb dc 0 ac -0.5

* gm2, two units with their outputs held at vcm
xgm2a gp gn op on vdd xdut.vbn xdut.vbcas xdut.vbp vcmfb vdd 0 gm_unit
xgm2b gp gn op on vdd xdut.vbn xdut.vbcas xdut.vbp vcmfb vdd 0 gm_unit
vgp gp cmb dc 0 ac 0.5
vgn gn cmb dc 0 ac -0.5
vop op cmb dc 0 ac 0
von on cmb dc 0 ac 0

* saved vectors
.save i(vsp) i(vop)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
ac lin 1 2meg 2meg
let gsense = real(-i(vsp))
let gm2 = real(i(vop))
let loss_pct = 100*2*gsense/gm2
let lumped_pct = 100*2*(0.5/4e6)/gm2
let gm2_us = gm2*1e6
let gsense_ns = gsense*1e9
echo "gm2_us = $&gm2_us"
echo "gsense_ns = $&gsense_ns"
echo "lumped_pct = $&lumped_pct"
echo "loss_pct = $&loss_pct"
.endc
.end
