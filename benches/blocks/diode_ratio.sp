unit tail current over vbn diode current, for several diode geometries
* The tail sits at its drain voltage in the filter, and every diode carries the
* core current at each corner.

vsupply vdd 0 {vdd}
.param icore = {vdd < 1.7 ? 1.077u : vdd > 1.9 ? 2.185u : 1.488u}
.param vtail = {vdd < 1.7 ? 0.155 : vdd > 1.9 ? 0.252 : 0.189}

* two strings of four unit-tail fingers, as in the bias cell
istack vdd gstack {icore}
xstacka1 gstack gstack stacka1 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstacka2 stacka1 gstack stacka2 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstacka3 stacka2 gstack stacka3 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstacka4 stacka3 gstack 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstackb1 gstack gstack stackb1 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstackb2 stackb1 gstack stackb2 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstackb3 stackb2 gstack stackb3 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xstackb4 stackb3 gstack 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
vtailstack tailstack 0 {vtail}
xtailstack tailstack gstack 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* two unit-tail fingers in series
ipair vdd gpair {icore}
xpair1 gpair gpair pair1 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xpair2 pair1 gpair 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
vtailpair tailpair 0 {vtail}
xtailpair tailpair gpair 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* the former half-width diode
inarrow vdd gnarrow {icore}
xnarrow gnarrow gnarrow 0 0 sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
vtailnarrow tailnarrow 0 {vtail}
xtailnarrow tailnarrow gnarrow 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* one unit-tail finger at a tail's current, diode-connected
isingle vdd gsingle {2*icore}
xsingle gsingle gsingle 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
vtailsingle tailsingle 0 {vtail}
xtailsingle tailsingle gsingle 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* the same finger with its drain held at the tail voltage by a bench amplifier
iheld vdd nheld {2*icore}
eheld gheld 0 nheld held 1e3
vheld held 0 {vtail}
xheld nheld gheld 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
vtailheld tailheld 0 {vtail}
xtailheld tailheld gheld 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

.control
set num_threads=1
op
let icore = @istack[dc]
let ratio_stack = -i(vtailstack)/icore
let ratio_pair = -i(vtailpair)/icore
let ratio_narrow = -i(vtailnarrow)/icore
let ratio_single = -i(vtailsingle)/(2*icore)
let ratio_held = -i(vtailheld)/(2*icore)
echo "ratio_stack = $&ratio_stack"
echo "ratio_pair = $&ratio_pair"
echo "ratio_narrow = $&ratio_narrow"
echo "ratio_single = $&ratio_single"
echo "ratio_held = $&ratio_held"
.endc
.end
