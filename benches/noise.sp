orcbiquad output noise at nominal code
.include ../top/orcbiquad.spice
.include ../top/transducer.spice
.include harness/nodesets.spice

vsupply vdd 0 {vdd}
vsig sig 0 dc 0 ac 1
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t3on t3on 0 0 t4on t4on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 comp vdd 0 orcbiquad
vt3 t3on 0 {vdd}
vt4 t4on 0 {vdd}
cloadp outp 0 100f
cloadn outn 0 100f

* saved vectors
.save onoise_spectrum onoise_total


* The default sparse solver, not KLU as in the other decks: ngspice runs no
* noise analysis with KLU.

.control
set num_threads=1
noise v(outp,outn) vsig dec 50 100k 10meg
setplot noise2
let vn_out_uvrms = onoise_total*1e6
echo "vn_out_uvrms = $&vn_out_uvrms"

* output noise density for the datasheet
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
