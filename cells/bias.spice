.subckt bias vbtail vbloop vbcas vbp vcm wake pd vdd vss

* constant-gm core
xmp1a pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; four fingers of w=20 l=4, the old w=20 l=1 at 16 times the area
xmp1b pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1c pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1d pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2a pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2b pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2c pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2d pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp3 ncascode pcascode pleft vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; holds the mirror at about 0.1 v of vsd
xmp4 pgate pcascode pright vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn3 ngate ncascode nleft vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion for low vgs
xmn4 pgate ncascode nright vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xmn3
xmn1a nleft ngate vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; the unit input finger scaled by five in w and l, same inversion level
xmn1b nleft ngate vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2a nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; sixteen fingers, a ratio of eight
xmn2b nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2c nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2d nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2e nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2f nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2g nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2h nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2i nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2j nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2k nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2l nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2m nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2n nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2o nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xmn2p nright ngate degen vss sky130_fd_pr__nfet_01v8 w=2.1 l=6.25 ad=0.609 as=0.609 pd=4.78 ps=4.78
xrdegen1 degen degen1 vss sky130_fd_pr__res_high_po_0p69 l=33 ; sets the units' gm
xrdegen2 degen1 degen2 vss sky130_fd_pr__res_high_po_0p69 l=33
xrdegen3 degen2 degen3 vss sky130_fd_pr__res_high_po_0p69 l=33
xrdegen4 degen3 vss vss sky130_fd_pr__res_high_po_0p69 l=33

* The nmos cascode gates sit 0.11 v above ngate so that xmn1 and the xmn2
* group keep their drain voltage with the larger degeneration drop.
xrshift1 ncascode shift1 vss sky130_fd_pr__res_high_po_0p35 l=37 ; 0.11 v at the core current
xrshift2 shift1 ngate vss sky130_fd_pr__res_high_po_0p35 l=37

* pmos cascode gate
xmpc pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for a large vsg
xmnc pcascode ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long for about 0.25 ua

* vbn
xmpn1 pvbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp1
xmpn2 pvbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpn3 pvbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpn4 pvbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpnc vbn pcascode pvbn vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp3
* Two strings of four unit-tail fingers in series make half a tail, so the
* tail to diode ratio holds over the corners.
xmnna1 vbn vbn diodea1 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; same finger as the unit tail
xmnna2 diodea1 vbn diodea2 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnna3 diodea2 vbn diodea3 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnna4 diodea3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnnb1 vbn vbn diodeb1 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnnb2 diodeb1 vbn diodeb2 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnnb3 diodeb2 vbn diodeb3 vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmnnb4 diodeb3 vbn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98

* vbp from a replica unit held at vcm
xservo vbn vbcas vcm vbp vbp servo vdd vss vbp_servo

* vcm and vbcas
xmpra vbcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp1, no room for a cascode
xmprb vbcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprc vbcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmprd vbcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrcas1 vbcas cascode1 vss sky130_fd_pr__res_high_po_0p35 l=37 ; 0.29 v above vcm
xrcas2 cascode1 cascode2 vss sky130_fd_pr__res_high_po_0p35 l=37
xrcas3 cascode2 cascode3 vss sky130_fd_pr__res_high_po_0p35 l=37
xrcas4 cascode3 vcm vss sky130_fd_pr__res_high_po_0p35 l=37
xmnr1 vcm vcm replicatail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; same as the unit input device, two fingers
xmnr2 vcm vcm replicatail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrtail1 replicatail tail1 vss sky130_fd_pr__res_high_po_0p35 l=31 ; 0.24 v of tail headroom
xrtail2 tail1 tail2 vss sky130_fd_pr__res_high_po_0p35 l=31
xrtail3 tail2 tail3 vss sky130_fd_pr__res_high_po_0p35 l=31
xrtail4 tail3 vss vss sky130_fd_pr__res_high_po_0p35 l=31

* start-up
xmsp kick vbn kicksupply vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up on vbn, so it acts whenever the core is off; 1 to 420 na once xmsn holds kick low
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the pull-up once vbn is up
xmsk vdd kick ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small kick into the core gate

* power-down
* The start-up pull-up is opened rather than overpowered: with vbn at vss it
* would pass about half a microamp into a pull-down.
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkicksupply kicksupply pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xkickoff kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpgateoff pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xngateoff ngate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvbnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvbcasoff vbcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvcmoff vcm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xvbpoff vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wake-up sequence, tail line and servo held until vbp has settled
xready vbn vbp servo vcm vbtail vbloop wake pd vdd vss bias_ready

.ends bias

* The replica is a whole unit with both outputs on one node: a half-unit tail of
* w=1.85 carries 1 to 13 % less than half of the unit's w=3.7 tail, and a
* stack of two w=3.7 devices 5 to 9 % less, so neither can stand in for it.
.subckt vbp_servo vbn vbcas vcm vbp vbpsense servo vdd vss

* replica unit
xrtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98 ; same as the unit tail
xroff rtail vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 ; leaks as the unit's off switch does
xrin1 rdrain vcm rtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; the unit's four input fingers
xrin2 rdrain vcm rtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrin3 rdrain vcm rtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrin4 rdrain vcm rtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrcas1 replica vbcas rdrain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the unit's cascodes
xrcas2 replica vbcas rdrain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfix1 replica vbpsense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the unit's four fixed-load fingers
xrfix2 replica vbpsense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfix3 replica vbpsense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrfix4 replica vbpsense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrctl1 replica ctlgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the unit's four controlled-load fingers
xrctl2 replica ctlgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrctl3 replica ctlgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrctl4 replica ctlgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* controlled-load gate, a quarter of a balanced cmfb amplifier
xctail ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; one of the four cmfb tail fingers
xcref ctlgate vcm ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the reference device at a quarter of the tail, same tail node
xcdio ctlgate ctlgate vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=2 ad=3.13 as=3.13 pd=22.18 ps=22.18 ; one diode finger

* gain limit, a transconductor from the replica back onto itself
* A resistor to vcm would do the same, but vcm is a 130 kohm node, and its
* pull on vcm stops Newton from finding the operating point.
xgtail gtail vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 0.18 ua, 1/gm near 400 kohm
xgref gmirror vcm gtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion, as the error pair
xgsense replica replica gtail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgmirror gmirror gmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l=8 keeps its offset current near 1 na
xgout replica gmirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error amplifier
xetail1 etail vbn etail1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; four in series for about 45 na
xetail2 etail1 vbn etail2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xetail3 etail2 vbn etail3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xetail4 etail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xeref emirror vcm etail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak inversion, tail stays above its vdsat at ss
xesense servo replica etail vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xemirror emirror emirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; l=8 for output resistance
xeout servo emirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcservo servo vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf, dominant pole; on vcm, so the gate starts near its level at power-up

* vbp line, a fixed share from vbn and the rest from the servo
xdio1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same fingers as the unit fixed load
xdio2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfixed1 vbp vbn fixed1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; about 85 % of the diode current, two in series hold it as vbp moves
xfixed2 fixed1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtrim1 vbp servo trim1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; two long devices in series for low gain
xtrim2 trim1 servo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vbp_servo

* vbp takes microseconds to come down from vdd and vbn well under one, so
* tails released with vbn would run against loads that are still off and pull
* both common modes to vss. The tail lines stay at vss, and the servo
* capacitor on vcm, until a copy of one vbp diode finger outruns a third of
* the vbp diode's fixed share, and ready then latches until pd. Until ready,
* three more copies of the vbp diode and its fixed share run the line at four
* times the current towards the same level, so the load gates on vbp come
* down in about a quarter of the time. wake stays high for a few microseconds
* more, while the ngm cell holds the four integrating
* nodes together: node 1 below the input range of gm3 sends node 2 high and
* keeps node 1 low through gm4, and the cmfb amplifiers' sense strings lag too
* far to break that latch. The integrators start only when wake falls, so they
* keep the state that they held before pd.
.subckt bias_ready vbn vbp servo vcm vbtail vbloop wake pd vdd vss

* detector
xsense detect vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one vbp diode finger, half of its current once settled
xsink1 detect vbn sink1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; three of the fixed-share fingers in series, about a third of that share
xsink2 sink1 vbn sink2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsink3 sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xreset detect pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xlatch detect readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds ready against vbp's later moves, weaker than xreset
xready1p readyb detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready1n readyb detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready2p ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xready2n ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wake-up boost: until ready, three more copies of the vbp diode and of its
* fixed share, so that vbp heads for its own level at four times the current
xboostsw boostd ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few millivolts at the boost current
xboostdio vbp vbp boostd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; six diode fingers of w=2 l=8 in one, three times the vbp diode
xboostfix1 vbp vbn boostf1 vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.18 ps=15.18 ; three times the fixed share's w=1.2 m=2 stack
xboostfix2 boostf1 vbn boostf2 vss sky130_fd_pr__nfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=15.18 ps=15.18
xboostoff boostf2 readyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens at ready

* units' and cmfb amplifiers' tail lines
xtailn vbtail ready vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtailp vbtail readyb vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xtailoff vbtail readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xloopn vbloop ready vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xloopp vbloop readyb vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xloopoff vbloop readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* servo capacitor shorted to vcm, a transmission gate since vcm is near 1 v
xfreezen servo readyb vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xfreezep servo ready vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wake, a weak vbp copy into a capacitor
xdelaysource delay vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; about 50 na
xdelayreset delay readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xdelaycap delay vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pf, about six microseconds to the inverter's threshold
xwake1p wake delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xwake1n wake delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends bias_ready
