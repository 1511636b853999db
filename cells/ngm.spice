* negative conductance on node 1, with its tail and the start preset
.subckt ngm v1p v1n v2p v2n osc_en preset ingm vbp vdd vss

* cross-connected pair
xna v1p v1n ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; w/l 30 for weak inversion, tanh limiting
xnb v1n v1p ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail mirror from ingm
xin ingm osc_en nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lets the bias output go open in normal mode
xdio nd tg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsw nd osc_en tg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdoff tg osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnoff nd osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; no floating node when off
xtail ts tg vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1:1 with the diode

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
xip1 osc_enb osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin1 osc_enb osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xip2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin2 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwt ts vss 5f
.ends ngm
