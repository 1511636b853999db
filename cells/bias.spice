.subckt bias vbn vbcas vbp vcm ingm vdd vss

* constant-gm core
xmp1 pleft pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; wide for headroom at 1.62 v
xmp2 pright pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmp1
xmp3 ncascode pcascode pleft vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same as the mirror so vsd tracks
xmp4 pgate pcascode pright vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; matches xmp3
xmn3 ngate ncascode nleft vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak inversion for low vgs
xmn4 pgate ncascode nright vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; matches xmn3
xmn1a nleft ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; replica of the unit input device, two fingers
xmn1b nleft ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2a1 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; four replicas set the ratio, two fingers each
xmn2a2 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2b1 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2b2 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2c1 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2c2 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2d1 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2d2 nright ngate degen vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdegen1 degen degen1 vss sky130_fd_pr__res_high_po_0p35 l=14.8 ; sets gm to 18 us
xrdegen2 degen1 degen2 vss sky130_fd_pr__res_high_po_0p35 l=14.8
xrdegen3 degen2 vss vss sky130_fd_pr__res_high_po_0p35 l=14.8

* The nmos cascode gates sit 0.1 v above ngate so that xmn1 and the xmn2
* group keep about 0.25 v of drain voltage.
xrshift1 ncascode shift1 vss sky130_fd_pr__res_high_po_0p35 l=27 ; 0.1 v at the core current
xrshift2 shift1 ngate vss sky130_fd_pr__res_high_po_0p35 l=27

* pmos cascode gate
xmpc pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for a large vsg
xmnc pcascode ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long for about 0.25 ua

* vbn
xmpn pvbn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp1
xmpnc vbn pcascode pvbn vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp3
xmnn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28 ; half of a unit tail

* vbp
xmnp1 vbp vbn vbpsink vss sky130_fd_pr__nfet_01v8 w=1.65 l=2 m=2 mult=2 ad=0.479 as=0.479 pd=3.88 ps=3.88 ; two in series hold the ratio as vbp moves
xmnp2 vbpsink vbn vss vss sky130_fd_pr__nfet_01v8 w=1.65 l=2 m=2 mult=2 ad=0.479 as=0.479 pd=3.88 ps=3.88
xmpp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the unit fixed load

* vcm and vbcas
xmpr vbcas pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; copy of xmp1, no room for a cascode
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

* ingm
xmni1 ingmgate vbn sink1 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28 ; four copies of xmnn in series for a quarter
xmni2 sink1 vbn sink2 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xmni3 sink2 vbn sink3 vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xmni4 sink3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
xmpi ingmgate ingmgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fingers of the output device
xmpg ingm ingmgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 fingers for 1 ua, the ngm cell scales it

* start-up
xmsp kick vbcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak pull-up, off once vbcas is up
xmsn kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the pull-up once vbn is up
xmsk vdd kick ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small kick into the core gate

.ends bias
