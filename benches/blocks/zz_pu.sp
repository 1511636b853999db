scratch power-up
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice
vsupply vdd 0 pwl(0 0 1u {vdd})
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm 0 0 0 0 t4on t4on t4on t4on 0 0 comp vdd 0 orcbiquad
et3 t3on 0 vdd 0 1
et4 t4on 0 vdd 0 1
.save all
.save @m.xdut.xcm2.xref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcm2.xsen.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcm2.xtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcm1.xref.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcm1.xsen.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xgm4.xu0.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm4.xu0.xfixp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xgm4.xu0.xctlp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xgm3.xu0.xcasp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xgm3.xu0.xfixp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xgm3.xu0.xctlp.msky130_fd_pr__pfet_01v8[id]
.control
tran 20n 60u uic
let last = length(time)-1
let cm1 = (v(outp)+v(outn))/2
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
wrdata cm.txt cm1 cm2 v(xdut.xcm1.mid) v(xdut.xcm2.mid) v(xdut.vcmfb1) v(xdut.vcmfb2)
foreach n outp outn xdut.v2p xdut.vcmfb1 xdut.vcmfb2 xdut.xcm2.mid xdut.xcm2.tail xdut.xcm1.mid xdut.xcm1.tail xdut.vbp xdut.vbn xdut.xgm3.xu0.tail xdut.xgm3.xu0.dn xdut.xgm4.xu0.tail
  let x = v($n)[last]
  echo "$n $&x"
end
let a = @m.xdut.xcm2.xref.msky130_fd_pr__nfet_01v8[id][last]
let b = @m.xdut.xcm2.xsen.msky130_fd_pr__nfet_01v8[id][last]
let c = @m.xdut.xcm1.xref.msky130_fd_pr__nfet_01v8[id][last]
let d = @m.xdut.xcm1.xsen.msky130_fd_pr__nfet_01v8[id][last]
let e = @m.xdut.xgm4.xu0.xcasp.msky130_fd_pr__nfet_01v8[id][last]
let f = @m.xdut.xgm4.xu0.xfixp.msky130_fd_pr__pfet_01v8[id][last]
let g = @m.xdut.xgm4.xu0.xctlp.msky130_fd_pr__pfet_01v8[id][last]
let h = @m.xdut.xgm3.xu0.xcasp.msky130_fd_pr__nfet_01v8[id][last]
let k = @m.xdut.xgm3.xu0.xfixp.msky130_fd_pr__pfet_01v8[id][last]
let l = @m.xdut.xgm3.xu0.xctlp.msky130_fd_pr__pfet_01v8[id][last]
echo "cm2 ref $&a sen $&b ; cm1 ref $&c sen $&d"
echo "gm4u0 cas $&e fix $&f ctl $&g ; gm3u0 cas $&h fix $&k ctl $&l"
.endc
.end
