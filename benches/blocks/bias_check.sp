bias lines under their loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
.param supply=1.8
.include ../../cells/bias.spice

vsupply vdd 0 PWL(0 0 1u {supply})
vblock vdd blocksupply 0
xbias vbn vbnloop vbcas vbp vcm wake 0 blocksupply 0 bias

* one unit in full, its nodes held at vcm and vcm - 70 mv as the common-mode loop would
xunittail unittail vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98
xunitinput1 unitdrain1 vcm unittail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunitinput1b unitdrain1 vcm unittail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunitinput2 unitdrain2 vcm unittail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunitinput2b unitdrain2 vcm unittail 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xunitcascode1 unitout1 vbcas unitdrain1 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcascode2 unitout2 vbcas unitdrain2 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitload1 unitout1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunitload2 unitout2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
eunitout1 unitout1 0 vcm 0 1
eunitout2 unitout2 swing vcm 0 1
vswing swing 0 -0.07

* the other 15 units that are on
etails tailnode 0 unittail 0 1
xtails tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98 m=15
ecascodes cascodenode 0 unitdrain1 0 1
eloads loadnode 0 vcm 0 1
xcascodes loadnode vbcas cascodenode 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
xloads loadnode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=30

* four units that are off keep their gates on vbp and vbcas
xoffcascodes vdd vbcas vdd 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xoffloads vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8

* common-mode amplifiers, comparator and buffer
xcmfbtails tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xcomparatortail tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreferences unittail vcm unittail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xbuffer unittail vcm unittail 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* copies of the core current and of the vbp diode current
esense sensenode 0 vbn 0 1
vsense sensenode sensedrain 0
xsense sensedrain vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28
evbpcopy vbpcopynode 0 vbp 0 1
vvbpsense vbpcopy vbpcopynode 0
xvbpcopy vbpcopy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp servo loop on a second bias block with a steady supply, broken between
* the line that the servo drives and the replica's load gates
vloopsupply loopvdd 0 {supply}
xloopbias loopvbn loopvbnloop loopvbcas loopvbp loopvcm loopwake 0 loopvdd 0 bias
xloop loopvbn loopvbcas loopvcm loopline loopsense loopservo loopvdd 0 vbp_servo
eloopdrain loopdrain 0 loopvcm 0 1
xlooploads loopdrain loopline loopvdd loopvdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
cloopwire loopline 0 50f
vloopprobe loopline loopsense dc 0 ac 0
iloopprobe 0 loopline dc 0 ac 0

.option method=gear
.csparam supply={supply}

.control
set num_threads=1
save all @m.xunitinput1.msky130_fd_pr__nfet_01v8[gm] @m.xunitinput1.msky130_fd_pr__nfet_01v8[vdsat] @m.xunittail.msky130_fd_pr__nfet_01v8[vdsat] @m.xunitcascode2.msky130_fd_pr__nfet_01v8[vdsat] @m.xunitload1.msky130_fd_pr__pfet_01v8[vdsat] @m.xunitload1.msky130_fd_pr__pfet_01v8[id]
tran 20n 90u 0 20n

* settled, load on
meas tran vbnon find v(vbn) at=29u
meas tran vbcason find v(vbcas) at=29u
meas tran vbpon find v(vbp) at=29u
meas tran vcmon find v(vcm) at=29u
meas tran corecurrent find i(vsense) at=29u
meas tran vbpcurrent find i(vvbpsense) at=29u
meas tran blockcurrent find i(vblock) at=29u
meas tran inputgm find @m.xunitinput1.msky130_fd_pr__nfet_01v8[gm] at=29u
meas tran tailvdsat find @m.xunittail.msky130_fd_pr__nfet_01v8[vdsat] at=29u
meas tran inputvdsat find @m.xunitinput1.msky130_fd_pr__nfet_01v8[vdsat] at=29u
meas tran cascodevdsat find @m.xunitcascode2.msky130_fd_pr__nfet_01v8[vdsat] at=29u
meas tran loadvdsat find @m.xunitload1.msky130_fd_pr__pfet_01v8[vdsat] at=29u
meas tran loadcurrent find @m.xunitload1.msky130_fd_pr__pfet_01v8[id] at=29u
meas tran tailvoltage find v(unittail) at=29u
meas tran drainvoltage1 find v(unitdrain1) at=29u
meas tran drainvoltage2 find v(unitdrain2) at=29u
meas tran outvoltage2 find v(unitout2) at=29u



let tailmargin = tailvoltage - tailvdsat
let inputmargin = drainvoltage1 - tailvoltage - inputvdsat
let cascodemargin = outvoltage2 - drainvoltage2 - cascodevdsat
let loadmargin = supply - vcmon - loadvdsat
let loadratio = loadcurrent / corecurrent
let vbpratio = vbpcurrent / corecurrent
echo
echo "lines"
echo "vbn $&vbnon V, vbcas $&vbcason V, vbp $&vbpon V, vcm $&vcmon V"
echo "core current $&corecurrent A, vbp diode current $&vbpcurrent A, $&vbpratio of core"
echo "block current $&blockcurrent A"
echo "unit input gm $&inputgm S"
echo "unit tail vds $&tailvoltage V, over vdsat $&tailmargin V"
echo "unit input vds over vdsat $&inputmargin V"
echo "unit cascode vds over vdsat at vcm - 70 mV $&cascodemargin V"
echo "unit fixed load vsd over vdsat $&loadmargin V, its current $&loadratio of core"
echo

* servo loop gain, voltage then current injection
alter vloopprobe ac = 1
ac dec 40 10 100meg
let vx = v(loopline)
let ix = i(vloopprobe)
set voltageplot = "$curplot"
alter vloopprobe ac = 0
alter iloopprobe ac = 1
ac dec 40 10 100meg
let t = -1/(1-1/(2*({$voltageplot}.ix*v(loopline) - {$voltageplot}.vx*i(vloopprobe)) + {$voltageplot}.vx + i(vloopprobe)))
let tdb = db(t)
let tph = 180/pi*ph(t)
meas ac servo_ugf_hz when tdb=0 fall=1
meas ac servo_phase find tph when tdb=0 fall=1
let servo_pm_deg = 180 + servo_phase - 360*(servo_phase gt 0)
let servo_dc_gain_db = tdb[0]
echo "servo loop: crossover $&servo_ugf_hz Hz, phase margin $&servo_pm_deg deg, dc gain $&servo_dc_gain_db dB"
.endc
.end
