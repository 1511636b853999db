sense network, ngm and comparator admittances on the integrating nodes, on the filter's bias lines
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
vdrive drive 0 dc 0 ac 1

* one sense network, its control line free
xsense sp sn vcm sline xdut.vbnloop 0 0 vdd 0 cmfb
espx spx cmb drive 0 0.5
esnx snx cmb drive 0 -0.5
vsp spx sp 0
vsn snx sn 0

* ngm idle, node 1 driven, node 2 held
xngm1i i1p i1n i2p i2n 0 0 xdut.vbn 0 0 vdd 0 ngm
ei1px i1px cmb drive 0 0.5
ei1nx i1nx cmb drive 0 -0.5
vi1p i1px i1p 0
vi1n i1nx i1n 0
vi2p i2p cmb 0
vi2n i2n cmb 0

* ngm idle, node 2 driven, node 1 held
xngm2i j1p j1n j2p j2n 0 0 xdut.vbn 0 0 vdd 0 ngm
ej2px j2px cmb drive 0 0.5
ej2nx j2nx cmb drive 0 -0.5
vj2p j2px j2p 0
vj2n j2nx j2n 0
vj1p j1p cmb 0
vj1n j1n cmb 0

* ngm on, node 1 driven, node 2 held
xngm1o k1p k1n k2p k2n vdd 0 xdut.vbn 0 0 vdd 0 ngm
ek1px k1px cmb drive 0 0.5
ek1nx k1nx cmb drive 0 -0.5
vk1p k1px k1p 0
vk1n k1nx k1n 0
vk2p k2p cmb 0
vk2n k2n cmb 0

* ngm on, node 2 driven, node 1 held
xngm2o l1p l1n l2p l2n vdd 0 xdut.vbn 0 0 vdd 0 ngm
el2px l2px cmb drive 0 0.5
el2nx l2nx cmb drive 0 -0.5
vl2p l2px l2p 0
vl2n l2nx l2n 0
vl1p l1p cmb 0
vl1n l1n cmb 0

* comparator off
xcompoff cop con cout_off 0 xdut.vbn vdd 0 comparator
ccout_off cout_off 0 10f
ecopx copx cmb drive 0 0.5
econx conx cmb drive 0 -0.5
vcop copx cop 0
vcon conx con 0

* Powered, the comparator is held 100 mv to either side of its threshold, where it
* sits for most of a period; at balance its first stage's gain would multiply the
* input overlap capacitance.
xcomphi hip hin cout_hi vdd xdut.vbn vdd 0 comparator
ccout_hi cout_hi 0 10f
ehipx hipx hipo drive 0 0.5
ehinx hinx hino drive 0 -0.5
vhipo hipo cmb 0.05
vhino hino cmb -0.05
vhip hipx hip 0
vhin hinx hin 0
xcomplo lop lon cout_lo vdd xdut.vbn vdd 0 comparator
ccout_lo cout_lo 0 10f
elopx lopx lopo drive 0 0.5
elonx lonx lono drive 0 -0.5
vlopo lopo cmb -0.05
vlono lono cmb 0.05
vlop lopx lop 0
vlon lonx lon 0

* saved vectors
.save i(vsp) i(vsn) i(vi1p) i(vi1n) i(vj2p) i(vj2n) i(vk1p) i(vk1n) i(vl2p) i(vl2n) i(vcop) i(vcon) i(vhip) i(vhin) i(vlop) i(vlon) v(cout_hi) v(cout_lo)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
set wr_singlescale
ac lin 17 0.8meg 4meg
let sense = (i(vsp)-i(vsn))/2
let ngm1_idle = (i(vi1p)-i(vi1n))/2
let ngm2_idle = (i(vj2p)-i(vj2n))/2
let ngm1_on = (i(vk1p)-i(vk1n))/2
let ngm2_on = (i(vl2p)-i(vl2n))/2
let comparator_off = (i(vcop)-i(vcon))/2
let comparator_high = (i(vhip)-i(vhin))/2
let comparator_low = (i(vlop)-i(vlon))/2
wrdata loads_ac.txt sense ngm1_idle ngm2_idle ngm1_on ngm2_on comparator_off comparator_high comparator_low

* point 6 of the sweep is 2 mhz
foreach name sense ngm1_idle ngm2_idle ngm1_on ngm2_on comparator_off comparator_high comparator_low
  let re = real({$name}[6])
  let im = imag({$name}[6])
  echo "y_{$name}_re = $&re"
  echo "y_{$name}_im = $&im"
end

* tail current of the powered ngm
op
let tail = @m.xngm1o.xton.msky130_fd_pr__nfet_01v8[id]
echo "ngm_tail_a = $&tail"
let high = v(cout_hi)
let low = v(cout_lo)
echo "comparator_high_v = $&high"
echo "comparator_low_v = $&low"
.endc
.end
