orcbiquad common-mode loop gain of both integrating nodes at four, six and eight units
.include ../top/transducer.spice

* the filter as in the top level, with a probe on each common-mode control line
* between the cmfb amplifier (d1, d2) and the load gates it drives (l1, l2)
* The tuning mux drives no unit here, but its cancelling gates load the lines
* as in the top level.
xbias vbn vbnloop vbcas vbp vcm wake 0 vdd 0 bias
xgm1a inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm1b inp inn v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2a v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm2b v1n v1p v1p v1n vdd vbn vbcas vbp l1 vdd 0 gm_unit
xgm3 v1p v1n v2p v2n t0 t1 t2 t3 vbn vbcas vbp l2 vdd 0 gm_integrator
xgm4 v2n v2p v1p v1n t0 t1 t2 t3 vbn vbcas vbp l1 vdd 0 gm_integrator
xcm1 v1p v1n vcm d1 vbnloop wake 0 vdd 0 cmfb
xcm2 v2p v2n vcm d2 vbnloop wake 0 vdd 0 cmfb
xngm v1p v1n v2p v2n 0 0 vbn 0 wake vdd 0 ngm
xcomp v1p v1n comp 0 vbn vdd 0 comparator
xmux 0 t0 t1 t2 t3 t0 t1 t2 t3 0 0 0 0 0 0 0 0 m30 m31 m32 m33 m40 m41 m42 m43
+ vbn vbcas vbp l1 l2 vdd 0 tune_mux
cu1p v1p 0 8f
cu1n v1n 0 8f
cuip inp 0 2f
cuin inn 0 2f
cw1p v1p 0 20f
cw1n v1n 0 20f
cw2p v2p 0 20f
cw2n v2n 0 20f
cwbn vbn 0 50f
cwbnloop vbnloop 0 20f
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

* tuning pins of both integrators, four units first
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* saved vectors
.save v(d1) v(d2) i(vprobe1) i(vprobe2)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
let supply = @vsupply[dc]

* four and four units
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
meas ac ugf_node1_44_hz when t1db=0 fall=1
meas ac ph1_44 find t1ph when t1db=0 fall=1
* the loop starts at zero phase, so a wrapped positive phase is a lag past 180
let lag1 = ph1_44 - 360*(ph1_44 gt 0)
let pm_node1_44_deg = 180 + lag1
set pm1_44 = "$&pm_node1_44_deg"
echo "pm_node1_44_deg = $&pm_node1_44_deg"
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
meas ac ugf_node2_44_hz when t2db=0 fall=1
meas ac ph2_44 find t2ph when t2db=0 fall=1
let lag2 = ph2_44 - 360*(ph2_44 gt 0)
let pm_node2_44_deg = 180 + lag2
set pm2_44 = "$&pm_node2_44_deg"
echo "pm_node2_44_deg = $&pm_node2_44_deg"
alter iprobe2 ac = 0

* six and six, the nominal code
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vprobe1 ac = 1
ac dec 50 1k 200meg
let vx1 = v(d1)
let ix1 = i(vprobe1)
alter vprobe1 ac = 0
alter iprobe1 ac = 1
ac dec 50 1k 200meg
let t1 = -1/(1-1/(2*(ac5.ix1*v(d1) - ac5.vx1*i(vprobe1)) + ac5.vx1 + i(vprobe1)))
let t1db = db(t1)
let t1ph = 180/pi*ph(t1)
meas ac ugf_node1_66_hz when t1db=0 fall=1
meas ac ph1_66 find t1ph when t1db=0 fall=1
let lag1 = ph1_66 - 360*(ph1_66 gt 0)
let pm_node1_66_deg = 180 + lag1
let dc_gain_node1_db = t1db[0]
set pm1_66 = "$&pm_node1_66_deg"
echo "pm_node1_66_deg = $&pm_node1_66_deg"
echo "dc_gain_node1_db = $&dc_gain_node1_db"
alter iprobe1 ac = 0

alter vprobe2 ac = 1
ac dec 50 1k 200meg
let vx2 = v(d2)
let ix2 = i(vprobe2)
alter vprobe2 ac = 0
alter iprobe2 ac = 1
ac dec 50 1k 200meg
let t2 = -1/(1-1/(2*(ac7.ix2*v(d2) - ac7.vx2*i(vprobe2)) + ac7.vx2 + i(vprobe2)))
let t2db = db(t2)
let t2ph = 180/pi*ph(t2)
meas ac ugf_node2_66_hz when t2db=0 fall=1
meas ac ph2_66 find t2ph when t2db=0 fall=1
let lag2 = ph2_66 - 360*(ph2_66 gt 0)
let pm_node2_66_deg = 180 + lag2
let dc_gain_node2_db = t2db[0]
set pm2_66 = "$&pm_node2_66_deg"
echo "pm_node2_66_deg = $&pm_node2_66_deg"
echo "dc_gain_node2_db = $&dc_gain_node2_db"
alter iprobe2 ac = 0

* eight and eight
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vprobe1 ac = 1
ac dec 50 1k 200meg
let vx1 = v(d1)
let ix1 = i(vprobe1)
alter vprobe1 ac = 0
alter iprobe1 ac = 1
ac dec 50 1k 200meg
let t1 = -1/(1-1/(2*(ac9.ix1*v(d1) - ac9.vx1*i(vprobe1)) + ac9.vx1 + i(vprobe1)))
let t1db = db(t1)
let t1ph = 180/pi*ph(t1)
meas ac ugf_node1_88_hz when t1db=0 fall=1
meas ac ph1_88 find t1ph when t1db=0 fall=1
let lag1 = ph1_88 - 360*(ph1_88 gt 0)
let pm_node1_88_deg = 180 + lag1
set pm1_88 = "$&pm_node1_88_deg"
echo "pm_node1_88_deg = $&pm_node1_88_deg"
alter iprobe1 ac = 0

alter vprobe2 ac = 1
ac dec 50 1k 200meg
let vx2 = v(d2)
let ix2 = i(vprobe2)
alter vprobe2 ac = 0
alter iprobe2 ac = 1
ac dec 50 1k 200meg
let t2 = -1/(1-1/(2*(ac11.ix2*v(d2) - ac11.vx2*i(vprobe2)) + ac11.vx2 + i(vprobe2)))
let t2db = db(t2)
let t2ph = 180/pi*ph(t2)
meas ac ugf_node2_88_hz when t2db=0 fall=1
meas ac ph2_88 find t2ph when t2db=0 fall=1
let lag2 = ph2_88 - 360*(ph2_88 gt 0)
let pm_node2_88_deg = 180 + lag2
set pm2_88 = "$&pm_node2_88_deg"
echo "pm_node2_88_deg = $&pm_node2_88_deg"

* worst of the three codes
let pm_node1_deg = min(min($pm1_44, $pm1_66), $pm1_88)
let pm_node2_deg = min(min($pm2_44, $pm2_66), $pm2_88)
echo "pm_node1_deg = $&pm_node1_deg"
echo "pm_node2_deg = $&pm_node2_deg"
.endc
.end
