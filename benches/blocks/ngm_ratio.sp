ngm conductance against gm2
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice

* the filter at its nominal code supplies the bias lines
* Newton finds the bias cell's operating point at every corner with the filter
* around it, and falls back to a transient one at ss with the cell alone.
vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc fip fin vcm sig transducer
xdut fip fin fop fon vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fcomp vdd 0 orcbiquad
cfop fop 0 100f
cfon fon 0 100f
ecm cmb 0 vcm 0 1

* negative conductance, powered, inputs held about vcm
xngm np nn v2p v2n en 0 xdut.vbn 0 0 vdd 0 ngm
ven en 0 {vdd}
vnp np cmb dc 0 ac 0.5
vnn nn cmb dc 0 ac -0.5
v2p v2p cmb 0
v2n v2n cmb 0

* gm2, two units
xgm2a gp gn op on vdd xdut.vbn xdut.vbcas xdut.vbp vcmfb vdd 0 gm_unit
xgm2b gp gn op on vdd xdut.vbn xdut.vbcas xdut.vbp vcmfb vdd 0 gm_unit
vctl vcmfb 0 {vdd/3}
vgp gp cmb dc 0 ac 0.5
vgn gn cmb dc 0 ac -0.5
vop op cmb dc 0 ac 0
von on cmb dc 0 ac 0

.control
set num_threads=1
ac lin 1 2meg 2meg
let gngm = real(-i(vnp))
let gm2 = real(i(vop))
let ngm_ratio = -gngm/gm2
let gngm_us = gngm*1e6
let gm2_us = gm2*1e6
echo "gngm_us = $&gngm_us"
echo "gm2_us = $&gm2_us"
echo "ngm_ratio = $&ngm_ratio"
op
let tail = @m.xngm.xtail11.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail12.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail13.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail14.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail15.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail16.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail17.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail18.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail19.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail110.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail111.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail112.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail113.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail114.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail115.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail116.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail117.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail118.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail119.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail120.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail121.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail122.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail123.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail124.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail125.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail126.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail127.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail128.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail129.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail130.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail131.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail132.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail133.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail134.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail135.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail136.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail137.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail138.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail139.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xtail140.msky130_fd_pr__nfet_01v8[id]
let reference = @m.xngm.xbb1.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb2.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb3.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb4.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb5.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb6.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb7.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb8.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb9.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb10.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb11.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb12.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb13.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb14.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb15.msky130_fd_pr__nfet_01v8[id]+@m.xngm.xbb16.msky130_fd_pr__nfet_01v8[id]
let tail_ua = tail*1e6
let common_na = (i(vnp)+i(vnn))*1e9
let reference_ua = reference*1e6
echo "tail_ua = $&tail_ua"
echo "reference_ua = $&reference_ua"
echo "common_na = $&common_na"
.endc
.end
