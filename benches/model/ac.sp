orcbiquad ac response and output noise at nominal code for the model comparison
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice
.include ../harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save v(outp) v(outn) onoise_spectrum onoise_total


* The default sparse solver, not KLU as in the other decks: ngspice runs no
* noise analysis with KLU.

.control
set num_threads=1
ac dec 200 200k 20meg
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
noise v(outp,outn) vsig dec 50 100k 10meg
setplot noise2
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
