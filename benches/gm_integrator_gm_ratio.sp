gm_integrator transconductance at eight units over four
vsupply vdd 0 {vdd}
xdut inp inn outp outn tune0 tune1 tune2 tune3 vbn vbcas vbp vcmfb vdd 0 gm_integrator

* bias lines from one tail, one fixed load and one controlled load
ibn vdd vbn 3.7u
xrefn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98
ibp vbp 0 1.48u
xrefp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
ictl vcmfb 0 0.37u
xrefc vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm cm 0 0.95
vcas vbcas 0 1.24

* inputs driven and outputs held at the common mode
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
voutp outp cm dc 0 ac 0
voutn outn cm dc 0 ac 0

vt0 tune0 0 0
vt1 tune1 0 0
vt2 tune2 0 0
vt3 tune3 0 0

* saved vectors
.save i(voutp) i(voutn)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
ac lin 1 2meg 2meg
let gm4 = real(i(voutp) - i(voutn))/2
let supply = @vsupply[dc]
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
ac lin 1 2meg 2meg
let gm8 = real(i(voutp) - i(voutn))/2
let gm4_us = ac1.gm4*1e6
let gm8_us = gm8*1e6
let gm_ratio = gm8/ac1.gm4
echo "gm4_us = $&gm4_us"
echo "gm8_us = $&gm8_us"
echo "gm_ratio = $&gm_ratio"
.endc
.end
