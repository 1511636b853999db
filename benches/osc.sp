orcbiquad test-mode start-up and oscillation amplitude
.include harness/testmode.spice

* test enable, raised once
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd})

.control
set num_threads=1
let supply = @vsupply[dc]
tran 5n 40u 0 10n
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
wrdata osc_comp.txt v(comp)
wrdata osc_node1.txt vd1
let cm1 = (v(outp)+v(outn))/2
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
wrdata osc_cm.txt cm1 cm2
.endc
.end
