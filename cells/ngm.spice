* negative conductance on node 1, with its tail and the start preset
.subckt ngm v1p v1n v2p v2n osc_en preset vbn pd wake vdd vss

* cross-connected pair
xna v1p v1n ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58   ; w/l 30 for weak inversion, tanh limiting
xnb v1n v1p ts vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* tail reference, a weak-inversion beta multiplier
* Its current is n vt ln 8 over a res_high_po string, so the pair's gm follows
* 1/R as gm2 does, and not the constant-gm core's 1/R^1.4. Both nmos branches
* are cascoded from ca, so xbb's drain sits near xba's instead of following
* vdd. Without the cascodes xbb's dibl moved the current by 3 % over the supply.
xba1 rg rg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 100 um2, 0.35 mv of offset against xbb
xba2 rg rg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb1 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; eight times xba, 800 um2
xbb2 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb3 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb4 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb5 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb6 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb7 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb8 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb9 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb10 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb11 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb12 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb13 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb14 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb15 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbb16 rc rg rs vss sky130_fd_pr__nfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xac1 ca ca rg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; wide for a low vgs, ca stays 0.38 v under vdd at ss
xac2 ca ca rg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbc1 rp ca rc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; same as xac at the same current and source voltage, so rc equals rg
xbc2 rp ca rc vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrs1 rs rs1 vss sky130_fd_pr__res_high_po_0p69 l=39.8   ; about 75 kohm, 0.87 ua at 27 c
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p69 l=39.8
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po_0p69 l=39.8
xrs4 rs3 vss vss sky130_fd_pr__res_high_po_0p69 l=39.8
xpa11 rp rp pma vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18   ; two rows of two, 512 um2 a branch, since twice the gate on rp slowed the start-up past 10 us
xpa12 rp rp pma vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18   ; lvt at w/l 1, so rp clears the cascode by 0.25 v at ss and 1.62 v
xpa21 pma rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpa22 pma rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpb11 ca rp pmb vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpb12 ca rp pmb vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpb21 pmb rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpb22 pmb rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpc11 tg rp pmc vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18   ; copy into the tail diode
xpc12 tg rp pmc vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpc21 pmc rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18
xpc22 pmc rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.28 as=3.28 pd=23.18 ps=23.18

* reference start-up
* The kick pulls the pmos line down only while the tail diode is off, so it
* adds nothing to the running reference.
xkp1 kick tg kick1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; weak pull-up, two in series
xkp2 kick1 tg kicksupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkn kick tg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; overpowers the pull-up once tg is up
xks rp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tail diode, six columns of tail fingers and two of six l=2 fingers
* Tail fingers alone hold the mirror ratio within 2.5 % from ss, -40 C to ff,
* 125 C, and the amplitude then rises with the pair's 2 n kT/q. The l=2 columns
* take a share that grows with temperature, so the ngm ratio falls from 1.24 at
* ss, -40 C to 1.18 at ff, 125 C and the amplitude rises from about 93 to 118 mV.
xtl11 tg tg tgl1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68   ; the tail's own finger, so this part tracks it
xtl21 tgl1 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl12 tg tg tgl2 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl22 tgl2 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl13 tg tg tgl3 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl23 tgl3 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl14 tg tg tgl4 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl24 tgl4 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl15 tg tg tgl5 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl25 tgl5 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl16 tg tg tgl6 vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtl26 tgl6 tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xts11 tg tg tgs11 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28   ; short fingers, their share of the current grows with temperature
xts21 tgs11 tg tgs12 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts31 tgs12 tg tgs13 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts41 tgs13 tg tgs14 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts51 tgs14 tg tgs15 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts61 tgs15 tg vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts12 tg tg tgs21 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts22 tgs21 tg tgs22 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts32 tgs22 tg tgs23 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts42 tgs23 tg tgs24 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts52 tgs24 tg tgs25 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xts62 tgs25 tg vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28

* tail, 40 columns of two, in both modes, steered at the drain
xtail11 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68   ; 504 um2 against the diode's 117, about 4.5 times its current
xtail12 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail13 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail14 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail15 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail16 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail17 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail18 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail19 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail110 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail111 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail112 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail113 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail114 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail115 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail116 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail117 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail118 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail119 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail120 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail121 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail122 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail123 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail124 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail125 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail126 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail127 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail128 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail129 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail130 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail131 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail132 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail133 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail134 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail135 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail136 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail137 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail138 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail139 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail140 td tg ta vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail21 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail22 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail23 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail24 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail25 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail26 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail27 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail28 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail29 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail210 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail211 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail212 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail213 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail214 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail215 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail216 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail217 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail218 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail219 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail220 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail221 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail222 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail223 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail224 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail225 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail226 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail227 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail228 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail229 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail230 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail231 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail232 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail233 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail234 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail235 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail236 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail237 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail238 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail239 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xtail240 ta tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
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
xref11 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68   ; ten tail columns, a quarter of the tail
xref12 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref13 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref14 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref15 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref16 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref17 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref18 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref19 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref110 psup tg qa vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref21 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref22 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref23 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref24 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref25 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref26 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref27 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref28 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref29 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xref210 qa tg vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=6 ad=0.304 as=0.304 pd=2.68 ps=2.68
xpdio psup psup vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=8 ad=0.551 as=0.551 pd=4.38 ps=4.38   ; 5% narrow, so the supply meets the tail at its lower drain voltage
xsp sp psup vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; half the tail
xsn sn psup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; half the tail less the start finger
xsi si psup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; start finger, moves to v1p while preset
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

* power-down, reference and tail diode off
* The kick's pull-up is opened rather than overpowered: with tg at vss it
* would pass most of a microamp.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkicksupply kicksupply pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkickoff kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xrpoff rp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtgoff tg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* the four integrating nodes held together while wake is high
xwakep wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xwaken wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xw1n v1p wake v1n vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a few microamps of imbalance between the nodes; w=3 l=0.5 has the on resistance of w=1 l=0.15
xw1p v1p wakeb v1n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw2n v2p wake v2n vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw2p v2p wakeb v2n vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw12n v1n wake v2p vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xw12p v1n wakeb v2p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ngm
