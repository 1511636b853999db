orcbiquad test-mode count at nominal code
.include harness/testmode.spice

* test enable, raised once
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd})

* search off, the pins' code
vsearch search_drive 0 0

* saved vectors
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
.save v(count8) v(count9) v(count_valid) v(osc_fail)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
let supply = @vsupply[dc]
let half = supply/2

* ngspice cuts trtol from 7 to 1 for any deck with XSPICE devices, which nearly
* doubles the time points of this run. The analog default gives the same count
* (doc/ci_time.rst).
set xtrtol=7

* The run stops 0.5 us after count_valid rises, about 92 us after the start, and
* runs the whole 100 us only when it never rises. The count bits change on the
* same edge as count_valid.
stop when v(count_valid) > $&half
tran 5n 100u 0 10n

* delete all drops the stop, and also the save list, which the plot already holds
let t_valid = time[length(time) - 1]
if t_valid < 99.5u
  delete all
  let t_end = t_valid + 0.5u
  stop when time > $&t_end
  resume
end
let last = length(time) - 1
let t_end_us = time[last]*1e6
echo "t_end_us = $&t_end_us"

* run statistics
rusage all

let count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let count = count + weight*(v(count$bit)[last] gt half)
  let weight = weight*2
end
let count_valid = v(count_valid)[last] gt half
let osc_fail = v(osc_fail)[last] gt half
echo "count = $&count"
echo "count_valid = $&count_valid"
echo "osc_fail = $&osc_fail"
.endc
.end
