* negative conductance on node 1, with its tail and the start preset
.subckt ngm v1p v1n v2p v2n osc_en preset vbn vdd vss

* cross-connected pair
xna v1p v1n ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; w/l 30 for weak inversion, tanh limiting
xnb v1n v1p ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail on vbn in both modes, steered at the drain
* Keep the tail at l=4 against the diode's l=2: the longer device gains
* current in the cold and loses it in the heat, which centres the ratio to gm2
* in the amplitude window at every corner.
xtail1 td vbn vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=4 ad=0.577 as=0.577 pd=4.56 ps=4.56   ; 4 ua in four fingers, 32 um2 for 1% matching
xtail2 td vbn vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=4 ad=0.577 as=0.577 pd=4.56 ps=4.56
xtail3 td vbn vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=4 ad=0.577 as=0.577 pd=4.56 ps=4.56
xtail4 td vbn vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=4 ad=0.577 as=0.577 pd=4.56 ps=4.56
xton td osc_en ts vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtoff vdd osc_enb td vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* idle leg, a ladder on vbn that passes nanoamps to the pair's sources
xidle1 ladder vbn idle1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; tens of nanoamps into the ladder
xidle2 idle1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidle3 vdd vbn ladder vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 ad=0.754 as=0.754 pd=5.78 ps=5.78   ; takes all but a thirtieth
xidle4 ts vbn idle4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 1 to 2 na to the pair
xidle5 idle4 vbn ladder vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pair supply on its own diode in both modes, steered at the drains
* Dump the supply to vss and the tail to vdd on separate paths: a node shared
* by the two sources has no defined voltage and stalls Newton. The start
* finger moves from v1n to v1p while preset, which unbalances node 1 without
* moving its common mode.
xref pd vbn vss vss sky130_fd_pr__nfet_01v8 w=1.99 l=4 ad=0.577 as=0.577 pd=4.56 ps=4.56   ; one tail finger
xpdio pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=8 ad=0.551 as=0.551 pd=4.38 ps=4.38   ; 5% narrow, so the supply meets the tail at its lower drain voltage
xsp sp pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; half the tail
xsn sn pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; half the tail less the start finger
xsi si pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; start finger, moves to v1p while preset
xspon sp osc_enb v1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsnon sn osc_enb v1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsion si osc_enb sj vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsjn sj preset v1n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsjp sj presetb v1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xspoff sp osc_en vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsnoff sn osc_en vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xsioff si osc_en vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* preset, c1 and c2 shorted through switches
xs1n v1p preset v1n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lvt, a regular gate is off at 1.62 v and vcm 1 v
xs1p v1p presetb v1n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n v2p preset v2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; holds node 2 within 2 mv against gm3
xs2p v2p presetb v2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local inverters
xip1 osc_enb osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin1 osc_enb osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xip2 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xin2 presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwt ts vss 5f
.ends ngm
