orcbiquad test-mode count at nominal code
.include harness/testmode.spice

* test enable, raised once
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd})

.control
set num_threads=1
let supply = @vsupply[dc]
tran 5n 100u 0 10n
let last = length(time) - 1
let half = supply/2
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
