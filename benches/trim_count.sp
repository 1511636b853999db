orcbiquad test-mode count at nominal code and the searched code
.include harness/testmode.spice
.include harness/search_outputs.spice

* test enable, raised once
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd})

* search on, the logic counts at nominal code and applies its own choice
vsearch search_drive 0 {vdd}

* saved vectors
.save v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
.save v(count8) v(count9) v(count_valid) v(osc_fail) v(test_en)
.save v(search_sel) v(s30) v(s31) v(s32) v(s33) v(s40) v(s41) v(s42) v(s43) v(code_valid)
.save v(comp) v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm)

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

* The run stops at count_valid, about 92 us after the start, then at code_valid,
* and ends a settling time and a few periods later. It runs the whole 115 us only
* when either never rises. delete all drops the stop, and also the save list,
* which the plot already holds.
stop when v(count_valid) > $&half
tran 5n 115u 0 10n
let t_valid = time[length(time) - 1]
let t_code = 115u
if t_valid < 114.5u
  delete all
  stop when v(code_valid) > $&half
  resume
  let t_code = time[length(time) - 1]
end
if t_code < 114.5u
  delete all
  let t_end = t_code + 4u
  stop when time > $&t_end
  resume
end
let last = length(time) - 1
let t_end_us = time[last]*1e6
let t_valid_us = t_valid*1e6
echo "t_end_us = $&t_end_us"
echo "t_valid_us = $&t_valid_us"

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

* searched code as the logic holds it at the end
let code_valid = v(code_valid)[last] gt half
let search_sel = v(search_sel)[last] gt half
echo "code_valid = $&code_valid"
echo "search_sel = $&search_sel"
foreach bit 0 1 2 3
  let b3 = v(s3$bit)[last] gt half
  let b4 = v(s4$bit)[last] gt half
  echo "search3_$bit = $&b3"
  echo "search4_$bit = $&b4"
end
if code_valid
  meas tran t_test when v(test_en)=half rise=1
  let search_time_us = (t_code - t_test)*1e6
  echo "search_time_us = $&search_time_us"

* test-mode frequency over three periods from 1 us after code_valid
  let t_settled = t_code + 1u
  meas tran edge_first when v(comp)=half rise=1 td=$&t_settled
  meas tran edge_last when v(comp)=half rise=4 td=$&t_settled
  let f_search_osc_hz = 3/(edge_last - edge_first)
  echo "f_search_osc_hz = $&f_search_osc_hz"

* common-mode excursion of both integrating nodes from count_valid to the end
  let cm1 = (v(outp)+v(outn))/2
  let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
  let away1 = cm1 - v(vcm)
  let away2 = cm2 - v(vcm)
  meas tran away1_high max away1 from=$&t_valid to=$&t_end
  meas tran away1_low min away1 from=$&t_valid to=$&t_end
  meas tran away2_high max away2 from=$&t_valid to=$&t_end
  meas tran away2_low min away2 from=$&t_valid to=$&t_end
  let search_cm_excursion_mv = 1e3*max(max(abs(away1_high), abs(away1_low)), max(abs(away2_high), abs(away2_low)))
  echo "search_cm_excursion_mv = $&search_cm_excursion_mv"
end
.endc
.end
