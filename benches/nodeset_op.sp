orcbiquad operating point at nominal code, the source of benches/harness/nodesets.spice
.include ../top/orcbiquad.spice
.include ../top/transducer.spice

vsupply vdd 0 {vdd}
vsig sig 0 0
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

.option klu

.control
set num_threads=1
op
print all
.endc
.end
