cmfb hold nodes' leakage in power-down
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice

vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 0 0 t40 t41 0 0 0 0 0 0 0 0 0 0 0 pd 0 0 comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f
vt30 t30 0 {vdd}
vt31 t31 0 {vdd}
vt40 t40 0 {vdd}
vt41 t41 0 {vdd}
vpd pd_drive 0 {vdd}
rpd pd_drive pd 1k

* each hold node held 20 mV above vcm, about where a pulse of pd leaves it
vhold1 xdut.xcm1.hold vcm 20m
vhold2 xdut.xcm2.hold vcm 20m

* gmin's 1e-12 S across every junction would add about 2 pa a drain at 1.8 v
.option klu gmin=1e-15

.control
set num_threads=1
op
let hold1_leak_pa = -i(vhold1)*1e12
let hold2_leak_pa = -i(vhold2)*1e12
let vcm_pd_mv = v(vcm)*1e3
let idd_pd_ua = -i(vsupply)*1e6
echo "hold1_leak_pa = $&hold1_leak_pa"
echo "hold2_leak_pa = $&hold2_leak_pa"
echo "vcm_pd_mv = $&vcm_pd_mv"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
