orcbiquad ac response at nominal code
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 t32 t33 t40 t41 t42 t43 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f

* tuning pins, nominal 0011
vt30 t30 0 {vdd}
vt31 t31 0 {vdd}
vt32 t32 0 0
vt33 t33 0 0
vt40 t40 0 {vdd}
vt41 t41 0 {vdd}
vt42 t42 0 0
vt43 t43 0 0

* saved vectors
.save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm) v(xdut.xngm.ts)

* KLU in place of the default sparse solver, for speed, and keepopinfo keeps the
* operating point that each ac analysis solves, in plots op1 to op3, so that no
* separate op is needed (doc/ci_time.rst, "Solver and operating points").
.option klu keepopinfo

.control
set num_threads=1
let supply = @vsupply[dc]

* nominal, six and six units
ac dec 200 200k 20meg
let cm1 = (op1.v(outp)+op1.v(outn))/2 - op1.v(vcm)
let cm2 = (op1.v(xdut.v2p)+op1.v(xdut.v2n))/2 - op1.v(vcm)
let cm_66_mv = 1e3*max(abs(cm1), abs(cm2))
set cm_66 = "$&cm_66_mv"

* idle ngm, its source node and the nanoamp leg that holds it
let ngm_source_v = op1.v(xdut.xngm.ts)
let ngm_idle_na = 1e9*@m.xdut.xngm.xidle4.msky130_fd_pr__nfet_01v8[id]
echo "ngm_source_v = $&ngm_source_v"
echo "ngm_idle_na = $&ngm_idle_na"
let hm = mag(v(outp)-v(outn))
let slope = deriv(hm)
meas ac f0_hz when slope=0 fall=1
meas ac pk max hm
let lo = pk/sqrt(2)
meas ac flow when hm=lo rise=1
meas ac fhigh when hm=lo fall=1
let q = f0_hz/(fhigh-flow)
let peak_gain_db = 20*log10(pk)
echo "q = $&q"
echo "peak_gain_db = $&peak_gain_db"
wrdata ac_response.txt hm

* four and four
alter vt30 dc = 0
alter vt31 dc = 0
alter vt40 dc = 0
alter vt41 dc = 0
ac dec 200 200k 20meg
let cm1 = (op2.v(outp)+op2.v(outn))/2 - op2.v(vcm)
let cm2 = (op2.v(xdut.v2p)+op2.v(xdut.v2n))/2 - op2.v(vcm)
let cm_44_mv = 1e3*max(abs(cm1), abs(cm2))
set cm_44 = "$&cm_44_mv"
let hm44 = mag(v(outp)-v(outn))
let slope44 = deriv(hm44)
meas ac f0_44_hz when slope44=0 fall=1

* eight and eight
alter vt30 dc = $&supply
alter vt31 dc = $&supply
alter vt32 dc = $&supply
alter vt33 dc = $&supply
alter vt40 dc = $&supply
alter vt41 dc = $&supply
alter vt42 dc = $&supply
alter vt43 dc = $&supply
ac dec 200 200k 20meg
let cm1 = (op3.v(outp)+op3.v(outn))/2 - op3.v(vcm)
let cm2 = (op3.v(xdut.v2p)+op3.v(xdut.v2n))/2 - op3.v(vcm)
let cm_88_mv = 1e3*max(abs(cm1), abs(cm2))
set cm_88 = "$&cm_88_mv"
let hm88 = mag(v(outp)-v(outn))
let slope88 = deriv(hm88)
meas ac f0_88_hz when slope88=0 fall=1

* static common-mode error of both nodes, worst of the three codes
let cm_static_mv = max(max($cm_66, $cm_44), $cm_88)
echo "cm_66_mv = $cm_66"
echo "cm_44_mv = $cm_44"
echo "cm_88_mv = $cm_88"
echo "cm_static_mv = $&cm_static_mv"
.endc
.end
