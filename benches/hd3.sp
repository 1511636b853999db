orcbiquad third harmonic at f0, 100 mvpp differential input
.include ../top/orcbiquad.spice
.include ../top/transducer.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1 sin(0 0.05 2meg)
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t3on t3on 0 0 t4on t4on 0 0 0 0 comp vdd 0 orcbiquad
vt3 t3on 0 {vdd}
vt4 t4on 0 {vdd}
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save v(outp) v(outn)

.control
set num_threads=1

* f0 of this corner
ac dec 200 200k 20meg
let hm = mag(v(outp)-v(outn))
let slope = deriv(hm)
meas ac tone_hz when slope=0 fall=1

* tone at f0, 10 us to settle, then 17 periods of which the last 16 are used
let period = 1/tone_hz
let tstep = period/200
let tstop = 10u + 17*period
set tone = "$&tone_hz"
set tstep = "$&tstep"
set tstop = "$&tstop"
alter @vsig[sin] = [ 0 0.05 $tone ]
option reltol=1e-4
tran $tstep $tstop 10u $tstep
let vd = v(outp)-v(outn)
wrdata hd3_wave.txt vd
echo "tone_hz = $tone"
.endc
.end
