* tuning code select, the pins or the searched code, static cmos
.subckt tune_mux sel pin3_0 pin3_1 pin3_2 pin3_3 pin4_0 pin4_1 pin4_2 pin4_3
+ search3_0 search3_1 search3_2 search3_3 search4_0 search4_1 search4_2 search4_3
+ tune3_0 tune3_1 tune3_2 tune3_3 tune4_0 tune4_1 tune4_2 tune4_3 vdd vss

* select inverter
xselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* gm3 array
xb30 sel selb pin3_0 search3_0 tune3_0 vdd vss tune_mux_bit
xb31 sel selb pin3_1 search3_1 tune3_1 vdd vss tune_mux_bit
xb32 sel selb pin3_2 search3_2 tune3_2 vdd vss tune_mux_bit
xb33 sel selb pin3_3 search3_3 tune3_3 vdd vss tune_mux_bit

* gm4 array
xb40 sel selb pin4_0 search4_0 tune4_0 vdd vss tune_mux_bit
xb41 sel selb pin4_1 search4_1 tune4_1 vdd vss tune_mux_bit
xb42 sel selb pin4_2 search4_2 tune4_2 vdd vss tune_mux_bit
xb43 sel selb pin4_3 search4_3 tune4_3 vdd vss tune_mux_bit

.ends tune_mux

* one bit, and-or-invert into an inverter, so the output is restored to a rail
.subckt tune_mux_bit sel selb pin search out vdd vss

* aoi22, sel and search or selb and pin
xpa mid sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   ; two in series, twice the nmos width
xpb mid search vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc outb selb mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd outb pin mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna outb sel searchside vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb searchside search vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnc outb selb pinside vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnd pinside pin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter, drives one unit's enable gates
xop out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon out outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends tune_mux_bit
