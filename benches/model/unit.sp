gm_unit transconductance, admittances, noise and large-signal curve on the filter's bias lines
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

* on, inputs driven, outputs held at vcm
xgain gp gn gop gon vdd xdut.vbn xdut.vbcas xdut.vbp xdut.vcmfb1 vdd 0 gm_unit
vgain drive_gain 0 dc 0 ac 1 pwl(0 0 1u -0.4 2u -0.4 12u 0.4)
egpx gpx cmb drive_gain 0 0.5
egnx gnx cmb drive_gain 0 -0.5
vgp gpx gp 0
vgn gnx gn 0
vgop gop cmb 0
vgon gon cmb 0

* on, outputs driven, inputs held at vcm
xout oip oin oop oon vdd xdut.vbn xdut.vbcas xdut.vbp xdut.vcmfb1 vdd 0 gm_unit
vout drive_out 0 dc 0 ac 1
eoopx oopx cmb drive_out 0 0.5
eoonx oonx cmb drive_out 0 -0.5
voop oopx oop 0
voon oonx oon 0
voip oip cmb 0
voin oin cmb 0

* output current of the driven unit as a voltage, 1 v per ua, for .noise
hnp np 0 vgop 1meg
hnn nn 0 vgon 1meg

* saved vectors
.save v(drive_gain) onoise_spectrum onoise_total i(vgop) i(vgon) i(vgp) i(vgn) i(voop) i(voon)


* The default sparse solver, not KLU as in the other decks: ngspice runs no
* noise analysis with KLU.

.control
set num_threads=1
set wr_singlescale

* admittances from 0.8 to 4 mhz, currents into the unit per differential volt; point 6 is 2 mhz
ac lin 17 0.8meg 4meg
let gm = (i(vgop)-i(vgon))/2
let yin = (i(vgp)-i(vgn))/2
let yout = (i(voop)-i(voon))/2
wrdata unit_ac.txt gm yin yout
let gm_re = real(gm[6])
let gm_im = imag(gm[6])
let yin_re = real(yin[6])
let yin_im = imag(yin[6])
let yout_re = real(yout[6])
let yout_im = imag(yout[6])
echo "unit_gm_re = $&gm_re"
echo "unit_gm_im = $&gm_im"
echo "unit_yin_re = $&yin_re"
echo "unit_yin_im = $&yin_im"
echo "unit_yout_re = $&yout_re"
echo "unit_yout_im = $&yout_im"

* differential output current noise, 2 x 1e6 v per a of (ip - in)/2
noise v(np,nn) vgain dec 10 100k 10meg
setplot noise1
wrdata unit_noise.txt onoise_spectrum

* Large-signal curve from a 10 us ramp of the input, read from 2 us on. Under
* sign-off's HSPICE compatibility a dc sweep needs gmin stepping at every point
* and takes minutes. The ramp reads 0.3 na at zero input against 1.6 ua at full
* swing (tt_027C_1v80).
tran 10n 12u 0 20n
let vd = v(drive_gain)
let id = (i(vgop)-i(vgon))/2
wrdata unit_curve.txt vd id
.endc
.end
