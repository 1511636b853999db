* unit transconductor, nmos pair with nmos cascodes and split pmos load
.subckt gm_unit inp inn outp outn en vbn vbcas vbp vcmfb vdd vss

* tail
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98   ; l=2 matches the vbn reference, 3.7 ua

* input pair, outp is the drain side of inn, two fingers a side for a common-centroid abba group
xinp1 dn inp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42   ; 0.42 is the narrowest drawable gate, 2 x 0.52 um2 keeps on/off cap under 5 ff
xinp2 dn inp tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn1 dp inn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinn2 dp inn tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascodes, gate on a local switched line
xcasn outn casg dn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lifts intrinsic gain to about 1000
xcasp outp casg dp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed loads, 61 to 69 percent of the branch current
xfixp1 outp loadg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; l=8 for output resistance, 2 x w=2 for headroom at 1.62 v and an abba group
xfixp2 outp loadg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfixn1 outn loadg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfixn2 outn loadg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode controlled loads, 31 to 39 percent
xctlp1 outp ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; range to pull a node out of a common-mode latch at ss, l=2 keeps the cmfb line light
xctlp2 outp ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctln1 outn ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctln2 outn ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable switches on the gate lines; an off unit has its tail gate, tail node
* and cascode gate at vss and its load gates at vdd, so no node floats
xent vbn en tailg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoff tailg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xenl vbp en loadg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffl loadg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xenc vcmfb en ctlg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffc ctlg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xenk vbcas enb casg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; pmos, vbcas is too high for an nmos pass at 1.62 v
xoffk casg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xofft tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4   ; holds the off tail node, inverts the off input devices

* local inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

.ends gm_unit
