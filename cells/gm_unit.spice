* unit transconductor, nmos pair with nmos cascodes and split pmos load
.subckt gm_unit inp inn outp outn en vbn vbcas vbp vcmfb vdd vss

* tail
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.07 as=1.07 pd=7.98 ps=7.98   ; l=2 matches the vbn reference, 3.7 ua

* input pair, outp is the drain side of inn
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.2 as=0.2 pd=1.98 ps=1.98   ; gm/id about 9 for hd3, 1 um2 keeps on/off cap under 5 ff
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.2 as=0.2 pd=1.98 ps=1.98

* cascodes
xcasn outn vbcas dn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; lifts intrinsic gain to about 1000
xcasp outp vbcas dp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed loads, 80 percent of the branch current
xfixp outp loadg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; l=8 for output resistance, w=4 for headroom at 1.62 v
xfixn outn loadg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode controlled loads, 20 percent
xctlp outp ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; range to pull a node out of a common-mode latch at ss, l=2 keeps the cmfb line light
xctln outn ctlg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable switches on the gate lines
xent vbn en tailg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoff tailg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xenl vbp en loadg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffl loadg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xenc vcmfb en ctlg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xoffc ctlg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* local inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wire estimates
cwop outp vss 1.5f
cwon outn vss 1.5f
cwip inp vss 1f
cwin inn vss 1f
cwt tail vss 0.5f
.ends gm_unit
