orcbiquad common-mode loop gain of both integrating nodes
.include ../top/transducer.spice

* the filter as in the top level, with a probe on each common-mode control line
* between the cmfb amplifier (d1, d2) and the load gates it drives (l1, l2)
xbias vbn vbcas vbp vcm ingm vdd 0 bias
xgm1a inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm1b inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2a v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2b v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm3 v1p v1n v2p v2n vdd vdd 0 0 vbn vbcas vbp l2 vdd 0 gm_integrator
xgm4 v2n v2p v1p v1n vdd vdd 0 0 vbn vbcas vbp l1 vdd 0 gm_integrator
xcm1 v1p v1n vcm d1 vbn vdd 0 cmfb
xcm2 v2p v2n vcm d2 vbn vdd 0 cmfb
xngm v1p v1n v2p v2n 0 0 ingm vdd 0 ngm
xcomp v1p v1n comp 0 vbn vdd 0 comparator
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

* probes
vprobe1 d1 l1 dc 0 ac 0
iprobe1 0 d1 dc 0 ac 0
vprobe2 d2 l2 dc 0 ac 0
iprobe2 0 d2 dc 0 ac 0

vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
cloadp v1p 0 100f
cloadn v1n 0 100f

.control
set num_threads=1

* node 1, voltage then current injection
alter vprobe1 ac = 1
ac dec 50 1k 200meg
let vx1 = v(d1)
let ix1 = i(vprobe1)
alter vprobe1 ac = 0
alter iprobe1 ac = 1
ac dec 50 1k 200meg
let t1 = -1/(1-1/(2*(ac1.ix1*v(d1) - ac1.vx1*i(vprobe1)) + ac1.vx1 + i(vprobe1)))
let t1db = db(t1)
let t1ph = 180/pi*ph(t1)
meas ac ugf_node1_hz when t1db=0 fall=1
meas ac ph1 find t1ph when t1db=0 fall=1
* the loop starts at zero phase, so a wrapped positive phase is a lag past 180
let lag1 = ph1 - 360*(ph1 gt 0)
let pm_node1_deg = 180 + lag1
let dc_gain_node1_db = t1db[0]
echo "pm_node1_deg = $&pm_node1_deg"
echo "dc_gain_node1_db = $&dc_gain_node1_db"
alter iprobe1 ac = 0

* node 2
alter vprobe2 ac = 1
ac dec 50 1k 200meg
let vx2 = v(d2)
let ix2 = i(vprobe2)
alter vprobe2 ac = 0
alter iprobe2 ac = 1
ac dec 50 1k 200meg
let t2 = -1/(1-1/(2*(ac3.ix2*v(d2) - ac3.vx2*i(vprobe2)) + ac3.vx2 + i(vprobe2)))
let t2db = db(t2)
let t2ph = 180/pi*ph(t2)
meas ac ugf_node2_hz when t2db=0 fall=1
meas ac ph2 find t2ph when t2db=0 fall=1
* the loop starts at zero phase, so a wrapped positive phase is a lag past 180
let lag2 = ph2 - 360*(ph2 gt 0)
let pm_node2_deg = 180 + lag2
let dc_gain_node2_db = t2db[0]
echo "pm_node2_deg = $&pm_node2_deg"
echo "dc_gain_node2_db = $&dc_gain_node2_db"
.endc
.end
