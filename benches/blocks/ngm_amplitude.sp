ngm oscillation amplitude against its ratio to gm2
.include ../../top/transducer.spice

xbias vbn vbnloop vbcas vbp vcm wake 0 vdd 0 bias
vsupply vdd 0 {vdd}
ecm cmb 0 vcm 0 1
.nodeset v(xbias.ngate)=0.78 v(xbias.pgate)=0.6

* the filter as in the top level
xgm1a inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm1b inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2a v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2b v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm3 v1p v1n v2p v2n vdd vdd 0 0 vbn vbcas vbp l2 vdd 0 gm_integrator
xgm4 v2n v2p v1p v1n vdd vdd 0 0 vbn vbcas vbp l1 vdd 0 gm_integrator
xcm1 v1p v1n vcm l1 vbnloop wake 0 vdd 0 cmfb
xcm2 v2p v2n vcm l2 vbnloop wake 0 vdd 0 cmfb
xngm v1p v1n v2p v2n en pre vbn 0 wake vdd 0 ngm
xcomp v1p v1n comp en vbn vdd 0 comparator
cu1p v1p 0 8f
cu1n v1n 0 8f
cuip inp 0 2f
cuin inn 0 2f
cw1p v1p 0 20f
cw1n v1n 0 20f
cw2p v2p 0 20f
cw2n v2n 0 20f
cwbn vbn 0 50f
cwbp vbp 0 50f
cwcas vbcas 0 50f
vsig sig 0 0
xsrc inp inn vcm sig transducer
cloadp v1p 0 100f
cloadn v1n 0 100f
ccomp comp 0 10f

* The tail is swept by a bench current that takes from or adds to the
* reference's copy in each ngm's tail diode.
iline xngm.tg 0 0
ilineh xngmh.tg 0 0

* test mode at 1 us, preset released at 3 us
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vpre pre 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0)

* held ngm and gm2 for the ratio, on the same lines
xngmh hp hn h2p h2n vdd 0 vbn 0 0 vdd 0 ngm
vhp hp cmb dc 0 ac 0.5
vhn hn cmb dc 0 ac -0.5
vh2p h2p cmb 0
vh2n h2n cmb 0
xgm2ha gp gn op on vdd vbn vbcas vbp hctl vdd 0 gm_unit
xgm2hb gp gn op on vdd vbn vbcas vbp hctl vdd 0 gm_unit
vhctl hctl 0 {vdd/3}
vgp gp cmb dc 0 ac 0.5
vgn gn cmb dc 0 ac -0.5
vop op cmb dc 0 ac 0
von on cmb dc 0 ac 0

.control
set num_threads=1
save v1p v1n vhp#branch vop#branch

* the reference's copy into the tail diode sets the nominal
op
let nominal = -@m.xngm.xpc11.msky130_fd_pr__pfet_01v8_lvt[id]-@m.xngm.xpc12.msky130_fd_pr__pfet_01v8_lvt[id]
set nominal = "$&nominal"
let nominal_ua = nominal*1e6
echo "diode_nominal_ua = $&nominal_ua"

* tail from 70 to 130 percent of nominal
foreach percent 70 80 90 100 110 120 130
  let current = $nominal*(100-$percent)/100
  alter iline dc = $&current
  alter ilineh dc = $&current

  ac lin 1 2meg 2meg
  let ratio = real(i(vhp))/real(i(vop))
  set ratio = "$&ratio"

  tran 5n 25u 0 10n
  let vd = v(v1p)-v(v1n)
  meas tran top max vd from=21u to=25u
  meas tran bottom min vd from=21u to=25u
  let amp = (top-bottom)/2*1e3
  echo "ratio_$percent = $ratio"
  echo "amp_mvpk_$percent = $&amp"

  * oscillation frequency over four periods, where there is an oscillation
  if amp gt 10
    meas tran cycle1 when vd=0 rise=1 td=21u
    meas tran cycle5 when vd=0 rise=5 td=21u
    let f_osc = 4/(cycle5-cycle1)
    echo "f_osc_hz_$percent = $&f_osc"
  end
  setplot const
end
.endc
.end
