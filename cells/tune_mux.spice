* tuning code select, the pins or the searched code, static cmos
.subckt tune_mux sel pin3_0 pin3_1 pin3_2 pin3_3 pin4_0 pin4_1 pin4_2 pin4_3
+ search3_0 search3_1 search3_2 search3_3 search4_0 search4_1 search4_2 search4_3
+ tune3_0 tune3_1 tune3_2 tune3_3 tune4_0 tune4_1 tune4_2 tune4_3 vbn vbcas vbp vcmfb1 vcmfb2 vdd vss

* select inverter
xselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* gm3 array
xb30 sel selb pin3_0 search3_0 tune3_0 vbn vbcas vbp vcmfb2 vdd vss tune_mux_bit
xb31 sel selb pin3_1 search3_1 tune3_1 vbn vbcas vbp vcmfb2 vdd vss tune_mux_bit
xb32 sel selb pin3_2 search3_2 tune3_2 vbn vbcas vbp vcmfb2 vdd vss tune_mux_bit
xb33 sel selb pin3_3 search3_3 tune3_3 vbn vbcas vbp vcmfb2 vdd vss tune_mux_bit

* gm4 array
xb40 sel selb pin4_0 search4_0 tune4_0 vbn vbcas vbp vcmfb1 vdd vss tune_mux_bit
xb41 sel selb pin4_1 search4_1 tune4_1 vbn vbcas vbp vcmfb1 vdd vss tune_mux_bit
xb42 sel selb pin4_2 search4_2 tune4_2 vbn vbcas vbp vcmfb1 vdd vss tune_mux_bit
xb43 sel selb pin4_3 search4_3 tune4_3 vbn vbcas vbp vcmfb1 vdd vss tune_mux_bit

.ends tune_mux

* one bit, and-or-invert into an inverter, so the output is restored to a rail
* The third term (pin and search) holds the output while sel and selb cross. Without
* it a bit whose pin and searched level are both high fell to vss for a moment when
* sel fell, which switched off every unit on at nominal code at once.
.subckt tune_mux_bit sel selb pin search out vbn vbcas vbp vcmfb vdd vss

* pull-down, three pairs in parallel
xna outb sel na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; narrowest drawable gate, and l=0.5 cuts the whole mux's leakage at ff and 125 c from 0.9 ua to 1.4 na
xnb na search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnc outb selb nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnd nc pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xne outb pin ne vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnf ne search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* pull-up, three parallel pairs in series
xpa pa sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; twice the nmos width, the switching point stays near vdd/2 for the static pins
xpb pa search vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc pc selb pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd pc pin pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpe outb pin pc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpf outb search pc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
xop out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; one unit's seven enable gates and the cancelling drivers, about 20 ff, switch within 5 ns at ss against a 1 us step
xon out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* turn-on charge cancellation
* A unit that turns on shares its gate lines' charge with vbp, vbcas, vbn and the
* cmfb line, and gives none back when it turns off. Gates of its own device types,
* with channels driven the other way, cancel that charge on the turn-on edge, and
* their drivers are starved on the turn-off edge so that it returns over about 1 us.
xdnp downs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; half a fixed-load finger, about 0.3 ua
xdnq down out downs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn down out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; fast fall with the unit's own switches
xupp up outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; fast rise with the unit's own switches
xupq up outb ups vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupn ups vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; a tail at l=8, about 0.1 ua

xcbp1 down vbp down down sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; half the fixed-load fingers, as the unit's are saturated, in an n-well on down
xcbp2 down vbp down down sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xccf1 down vcmfb down down sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; controlled-load fingers
xccf2 down vcmfb down down sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccf3 down vcmfb down down sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccas1 up vbcas up vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; the two cascode fingers
xccas2 up vbcas up vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctail up vbn up vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58   ; tail finger, narrower for its saturation

.ends tune_mux_bit
