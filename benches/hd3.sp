orcbiquad third harmonic at f0, 100 mvpp differential input
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1 sin(0 0.05 2meg)
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t3on t3on 0 0 t4on t4on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
vt3 t3on 0 {vdd}
vt4 t4on 0 {vdd}
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save v(outp) v(outn)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1

* f0 of this corner
ac dec 200 200k 20meg
let hm = mag(v(outp)-v(outn))
let slope = deriv(hm)
meas ac tone_hz when slope=0 fall=1

* tone at f0, 5 us to settle, then 17 periods of which the last 16 are used.
* The response settles with 2Q/w0, 0.48 us at tt_027C_1v80 and 0.61 us at
* ss_n40C_1v62, so 5 us leaves at most 3e-4 of the start, at about the tone's
* own frequency. hd3 moved by 0.005 dB against a 10 us settle at tt_027C_1v80.
let period = 1/tone_hz
let tstep = period/200
let tstop = 5u + 17*period
set tone = "$&tone_hz"
set tstep = "$&tstep"
set tstop = "$&tstop"
alter @vsig[sin] = [ 0 0.05 $tone ]
option reltol=1e-4
tran $tstep $tstop 5u $tstep
let vd = v(outp)-v(outn)
wrdata hd3_wave.txt vd
echo "tone_hz = $tone"
.endc
.end
