gm_integrator transconductance and admittances at four and eight units on the filter's bias lines
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice
.include ../harness/nodesets.spice

* the filter at its nominal code supplies the bias lines
vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f
ecm cmb 0 vcm 0 1

* One instance serves all four runs, since each extracted copy costs ngspice
* about 20 s of subcircuit expansion.
xint ap an aop aon tune tune tune tune xdut.vbn xdut.vbcas xdut.vbp xdut.vcmfb1 vdd 0 gm_integrator
vtune tune 0 0
vgain drive_gain 0 dc 0 ac 1
vout drive_out 0 dc 0 ac 0
eapx apx cmb drive_gain 0 0.5
eanx anx cmb drive_gain 0 -0.5
eaopx aopx cmb drive_out 0 0.5
eaonx aonx cmb drive_out 0 -0.5
vap apx ap 0
van anx an 0
vaop aop aopx 0
vaon aon aonx 0

* saved vectors
.save i(vaop) i(vaon) i(vap) i(van)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
set wr_singlescale
let supply = @vsupply[dc]

* four units: inputs driven, then outputs driven; point 6 of each sweep is 2 mhz
ac lin 17 0.8meg 4meg
let gm = (i(vaop)-i(vaon))/2
let yin = (i(vap)-i(van))/2
wrdata integrator_in4.txt gm yin
let gm4_re = real(gm[6])
echo "integrator_gm4_re = $&gm4_re"
let gm4_im = imag(gm[6])
echo "integrator_gm4_im = $&gm4_im"
let yin4_re = real(yin[6])
echo "integrator_yin4_re = $&yin4_re"
let yin4_im = imag(yin[6])
echo "integrator_yin4_im = $&yin4_im"
alter vgain ac = 0
alter vout ac = 1
ac lin 17 0.8meg 4meg
let yout = -(i(vaop)-i(vaon))/2
wrdata integrator_out4.txt yout
let yout4_re = real(yout[6])
echo "integrator_yout4_re = $&yout4_re"
let yout4_im = imag(yout[6])
echo "integrator_yout4_im = $&yout4_im"

* eight units: outputs driven, then inputs driven
alter vtune dc = $&supply
ac lin 17 0.8meg 4meg
let yout = -(i(vaop)-i(vaon))/2
wrdata integrator_out8.txt yout
let yout8_re = real(yout[6])
echo "integrator_yout8_re = $&yout8_re"
let yout8_im = imag(yout[6])
echo "integrator_yout8_im = $&yout8_im"
alter vgain ac = 1
alter vout ac = 0
ac lin 17 0.8meg 4meg
let gm = (i(vaop)-i(vaon))/2
let yin = (i(vap)-i(van))/2
wrdata integrator_in8.txt gm yin
let gm8_re = real(gm[6])
echo "integrator_gm8_re = $&gm8_re"
let gm8_im = imag(gm[6])
echo "integrator_gm8_im = $&gm8_im"
let yin8_re = real(yin[6])
echo "integrator_yin8_re = $&yin8_re"
let yin8_im = imag(yin[6])
echo "integrator_yin8_im = $&yin8_im"
.endc
.end
