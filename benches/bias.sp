bias start-up after the supply ramp
vsupply vdd 0 PWL(0 0 {tramp} {vdd})
xbias vbn vbnloop vbcas vbp vcm wake 0 vdd 0 bias

* tails of the 16 units that are on, two common-mode amplifiers and the comparator
etails tailnode 0 vdd 0 0.14
xtails tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98 m=16
xcmfbtails tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=8
xcomparatortail tailnode vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fixed loads and cascodes of all 20 units, common-mode references and buffer
eloads loadnode 0 vdd 0 0.58
xloads loadnode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=80
ecascodes cascodenode 0 vdd 0 0.3
xcascodes loadnode vbcas cascodenode 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40
xreferences tailnode vcm tailnode 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xbuffer tailnode vcm tailnode 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of the core current
esense sensenode 0 vbn 0 1
vsense sensenode sensedrain 0
xsense sensedrain vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.537 as=0.537 pd=4.28 ps=4.28

.option method=gear noinit
.csparam tramp={tramp}

* saved vectors
.save i(vsense)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
let tstop = tramp + 30u
let tfinal = tstop - 1u
let tmax = 20n
tran $&tmax $&tstop 0 $&tmax

* The last solver point can sit off the settled value, so the final value is taken 1 us earlier.
let ifinal = 0
meas tran ifinal find i(vsense) at=$&tfinal
let tsettled = -1
if ifinal > 0.5u
  let error = abs(i(vsense) / ifinal - 1)
  meas tran tsettled when error=0.02 cross=last to=$&tfinal
end
if tsettled < 0
  echo "ERROR: bias did not start, core current copy $&ifinal A near the end of the run"
else
  let tstart = (tsettled - tramp) * 1e6
  if tstart < 0
    let tstart = 0
  end
  echo "t_start_us = $&tstart"
end
.endc
.end
