* common-mode feedback, resistive sense and nmos error pair
.subckt cmfb inp inn vcm vcmfb vbn wake pd vdd vss

* sense string, 4 mohm a side as 8 segments, each pair bridged by a mim cap
xrp1 inp sp1 vss sky130_fd_pr__res_high_po w=0.35 l=538   ; 500 kohm segment
xrp2 sp1 sp2 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp3 sp2 sp3 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp4 sp3 sp4 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp5 sp4 sp5 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp6 sp5 sp6 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp7 sp6 sp7 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrp8 sp7 mid vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn1 inn sn1 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn2 sn1 sn2 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn3 sn2 sn3 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn4 sn3 sn4 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn5 sn4 sn5 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn6 sn5 sn6 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn7 sn6 sn7 vss sky130_fd_pr__res_high_po w=0.35 l=538
xrn8 sn7 mid vss sky130_fd_pr__res_high_po w=0.35 l=538

* bridges keep the string's ac profile linear, so its loss stays near the lumped 1/r
xbp1 inp sp2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17   ; 0.6 pf, 10x the section's own capacitance
xbp2 sp2 sp4 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbp3 sp4 sp6 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbp4 sp6 mid sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbn1 inn sn2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbn2 sn2 sn4 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbn3 sn4 sn6 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xbn4 sn6 mid sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* poly fringe, which the kit model leaves out
cfp1 sp1 vss 50f
cfp2 sp2 vss 50f
cfp3 sp3 vss 50f
cfp4 sp4 vss 50f
cfp5 sp5 vss 50f
cfp6 sp6 vss 50f
cfp7 sp7 vss 50f
cfn1 sn1 vss 50f
cfn2 sn2 vss 50f
cfn3 sn3 vss 50f
cfn4 sn4 vss 50f
cfn5 sn5 vss 50f
cfn6 sn6 vss 50f
cfn7 sn7 vss 50f
cfm mid vss 50f

* error pair, diode on the reference side so a high common mode raises vcmfb
* The tail and the diodes are split into fingers of the size that the bias
* block copies once for the balanced vcmfb level.
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1   ; four fingers, 1.26 keeps the former w=4 current at ss
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsen dx mid tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; gm sets the loop's crossover
xref vcmfb hold tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=2 ad=3.13 as=3.13 pd=22.18 ps=22.18   ; wide for headroom, two fingers feed the w=1 load fingers
xdio2 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=2 ad=3.13 as=3.13 pd=22.18 ps=22.18
xdum1 dx dx vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=2 ad=3.13 as=3.13 pd=22.18 ps=22.18   ; balances the pair
xdum2 dx dx vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=2 ad=3.13 as=3.13 pd=22.18 ps=22.18

* integrator that moves the error pair's reference until the sensed common
* mode equals vcm
* The pair, the diodes, the unit currents and the bias block's replica leave
* about 10 mV sigma of static error at the error pair's gain, so the error is
* the integrator's own offset. Its output slews at about 9 mv/us, so through a
* power-up latch of a few microseconds hold stays near vcm and the loops
* recover as they would without it.
xitail1 itail vbn itail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; eight in series for about 22 na
xitail2 itail1 vbn itail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail3 itail2 vbn itail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail4 itail3 vbn itail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail5 itail4 vbn itail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail6 itail5 vbn itail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail7 itail6 vbn itail7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xitail8 itail7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiref pa vcm ifreeze vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 32 um2 for 0.9 mv pair offset sigma, weak inversion
xisen pb mid ifreeze vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* three mirrors, so hold swings to either rail whatever the sensed level
* With one mirror the output could not fall below the pair's tail node, and a
* node latched high held the reference at the wrong end.
xpa1 pa pa pa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84   ; two in series, strong inversion, so the mirrors' offsets count less than half at the input
xpa2 pa1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpao1 hold pa pao1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpao2 pao1 pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpb1 pb pb pb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpb2 pb1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpbo1 nd pb pbo1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xpbo2 pbo1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xnd1 nd nd nd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84   ; nmos mirror sinks the sensed side's current from hold
xnd2 nd1 nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xno1 hold nd no1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xno2 no1 nd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.244 as=0.244 pd=2.84 ps=2.84
xhold hold vcm sky130_fd_pr__cap_mim_m3_1 w=35 l=35   ; 2.5 pf; on vcm, so hold starts at the balanced level at power-up

* gain limit, a pair from hold back onto itself, scaled down twenty times
* hold needs a dc path of its own. With only the integrator's 2 gohm output, a dc
* gain near 540, Newton lost the filter's operating point at ss and -40 c when a
* unit was switched on.
xltail1 ltail vbn ltail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; copy of the integrator tail
xltail2 ltail1 vbn ltail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail3 ltail2 vbn ltail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail4 ltail3 vbn ltail4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail5 ltail4 vbn ltail5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail6 ltail5 vbn ltail6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail7 ltail6 vbn ltail7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xltail8 ltail7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlref la vcm lfreeze vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; weak inversion, as the integrator pair
xlsen lb hold lfreeze vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla1 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; twenty fingers against one of the same size, a dc gain of about 20
xla2 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla3 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla4 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla5 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla6 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla7 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla8 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla9 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla10 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla11 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla12 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla13 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla14 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla15 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla16 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla17 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla18 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla19 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla20 la la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlao hold la vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; pulls hold up
xlb1 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb2 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb3 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb4 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb5 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb6 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb7 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb8 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb9 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb10 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb11 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb12 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb13 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb14 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb15 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb16 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb17 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb18 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb19 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlb20 lb lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlbo nd lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; adds to the sensed side's sink

* wire estimates
cwl vcmfb vss 20f   ; line to the array

* power-down, node and controlled-load line at vdd
* hold gets no switch: it keeps its charge against vcm, so a wake-up starts
* from the integrator's settled state rather than its slow recovery.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinpoff inp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinnoff inn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvcmfboff vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* integrator held while wake is high
* The switches sit between the tails and the pairs, so the tail line keeps its
* gate load. The pairs' sources and the mirrors' gates are pulled to the rails,
* so no mirror copies a leakage onto hold: at ff and 125 c the open switch's
* leakage through the sensing device took 17 pa from hold, and the pair's drain
* junction, copied by the pmos mirror, added 32 pa.
xwakep wakeb wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xwaken wakeb wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xifreeze ifreeze wakeb itail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlfreeze lfreeze wakeb ltail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xiopen ifreeze wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlopen lfreeze wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpaoff pa wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpboff pb wakeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xndoff nd wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends cmfb
