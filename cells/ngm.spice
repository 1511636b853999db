* negative conductance on node 1, with its tail and the start preset
.subckt ngm v1p v1n v2p v2n osc_en preset ingm vdd vss

* cross-connected pair
xna v1p v1n ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; w/l 30 for weak inversion, tanh limiting
xnb v1n v1p ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail and pair supply, both mirrored from ingm
* Both gate lines are local and switched, and the diodes stay biased, so
* enabling the cell pulls no charge from a shared line and sinks no net
* current from node 1's common mode.
xdio ingm ingm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1 ua reference
xtail ts tg vss vss sky130_fd_pr__nfet_01v8 w=6.6 l=2 ad=1.91 as=1.91 pd=13.78 ps=13.78   ; 3.3 x ingm, ratio to gm2 near 1.3
xtsw ingm osc_en tg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtoff tg osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xleg pd ingm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 1 ua into the pmos diode
xpdio pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; l=8 like the supply devices it sets
xsp v1p pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=8 ad=0.96 as=0.96 pd=7.18 ps=7.18   ; half the tail
xsn v1n pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=8 ad=0.96 as=0.96 pd=7.18 ps=7.18
xpsw pd osc_en pg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpoff pg osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* preset, c1 shorted through a switch that the imbalance crosses
xs1n v1p preset v1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt, a regular gate is off at 1.62 v and vcm 1 v
xs1p v1p presetb v1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n v2p preset v2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; holds node 2 within 2 mv against gm3
xs2p v2p presetb v2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start imbalance into v1p, about 10 mv across the c1 switch
xim v1p ig vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=13.58 ps=13.58   ; 3 ua from the local pmos diode
xisw pd preset ig vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xioff ig preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* local inverters
xip1 osc_enb osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin1 osc_enb osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xip2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin2 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwt ts vss 5f
.ends ngm
