* negative conductance on node 1, with its tail and the start preset
.subckt ngm v1p v1n v2p v2n osc_en preset ingm vbp vdd vss

* cross-connected pair
xna v1p v1n ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; w/l 30 for weak inversion, tanh limiting
xnb v1n v1p ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail mirror from ingm, switched in the sources
* A series switch at the drain starves at 1.62 v and -40 c, where the diode
* needs 0.95 v. Switches at the sources see the full supply on their gates.
xdio ingm ingm ds vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsw ds osc_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 4 mv at 4 ua
xtail ts ingm tsw vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.18 ps=5.18   ; 1.2 x ingm for a ratio near 1.5 at tt
xtsw tsw osc_en vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18   ; same drop as xdsw

* pair supply from the fixed-load line, so the node 1 cmfb only trims
xsp v1p pg vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=8 ad=1.57 as=1.57 pd=11.38 ps=11.38   ; 2 ua, half the tail
xsn v1n pg vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=8 ad=1.57 as=1.57 pd=11.38 ps=11.38
xpsw vbp osc_en pg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpoff pg osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* preset, c1 shorted through a switch that the imbalance crosses
xs1n v1p preset v1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt, a regular gate is off at 1.62 v and vcm 1 v
xs1p v1p presetb v1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n v2p preset v2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; holds node 2 within 2 mv against gm3
xs2p v2p presetb v2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start imbalance into v1p, about 20 mv across the c1 switch
xim v1p ig vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 3 ua
xisw vbp preset ig vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xioff ig preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* local inverters
xip2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin2 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwt ts vss 5f
.ends ngm
