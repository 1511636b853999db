orcbiquad test-mode start-up and oscillation amplitude
.include harness/testmode.spice
.include harness/search_outputs.spice

* test enable, raised at 2.3 us and dropped at 30 us
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd} 30u {vdd} 30.002u 0)

* search off, the pins' code
vsearch search_drive 0 0

* saved vectors
.save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm) v(preset) v(comp)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
let supply = @vsupply[dc]
tran 5n 33u 0 10n
set runplot = $curplot
let vd1 = v(outp)-v(outn)
let vd2 = v(xdut.v2p)-v(xdut.v2n)
let half = supply/2
meas tran t_release when v(preset)=half fall=1
meas tran v1_release find vd1 at=t_release
meas tran v2_release find vd2 at=t_release
let node1_release_mv = v1_release*1e3
let node2_release_mv = v2_release*1e3
echo "node1_release_mv = $&node1_release_mv"
echo "node2_release_mv = $&node2_release_mv"
echo "t_enable = 2.3e-06"
echo "supply = $&supply"

* common-mode excursion over entry, preset release and exit
let cm1 = (v(outp)+v(outn))/2
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
let away1 = cm1 - v(vcm)
let away2 = cm2 - v(vcm)
meas tran away1_high max away1 from=2.3u to=33u
meas tran away1_low min away1 from=2.3u to=33u
meas tran away2_high max away2 from=2.3u to=33u
meas tran away2_low min away2 from=2.3u to=33u
let cm_excursion_mv = 1e3*max(max(abs(away1_high), abs(away1_low)), max(abs(away2_high), abs(away2_low)))
echo "cm_excursion_mv = $&cm_excursion_mv"
wrdata osc_cm.txt cm1 cm2

* Write comparator and node 1 only up to the exit, so that the start-up and
* amplitude figures read the last periods of steady oscillation.
let running = time le 30u
let last = mean(running)*length(time)-1
set last = "$&last"
setplot new
let t = {$runplot}.time[0,$last]
let comp = {$runplot}.v(comp)[0,$last]
let vd1 = {$runplot}.vd1[0,$last]
setscale t
wrdata osc_comp.txt comp
wrdata osc_node1.txt vd1
.endc
.end
