orcbiquad_ctrl d_cosim smoke test

.include $ROOT/build/cosim/orcbiquad_ctrl_cosim.inc

* stimulus
vclk clk_drive 0 PULSE(0 1.8 0 2n 2n 498n 1u)
rclk clk_drive clk_ref 1k
vrst rst_n 0 PWL(0 0 1u 0 1.002u 1.8)
vtest test_en 0 PWL(0 0 2.3u 0 2.302u 1.8)
vpd pd 0 0
vsearch search_en 0 0
vcomp comp 0 PULSE(0 1.8 137n 2n 2n 248n 500n)

* bridges and logic
* A window between in_low and in_high reads as unknown in Icarus and lets
* each edge clock twice, so both thresholds sit at vdd/2.
.model adc_half adc_bridge(in_low=0.9 in_high=0.9)
.model dac_rail dac_bridge(out_low=0 out_high=1.8 out_undef=0.9)

aadc [clk_ref rst_n test_en pd search_en comp]
+ [d_clk_ref d_rst_n d_test_en d_pd d_search_en d_comp] adc_half
actrl [d_clk_ref d_rst_n d_test_en d_pd d_search_en d_comp]
+ [d_osc_en d_preset d_count_valid d_osc_fail d_count9 d_count8 d_count7
+ d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_search_sel d_s33 d_s32 d_s31 d_s30 d_s43 d_s42 d_s41 d_s40 d_code_valid]
+ orcbiquad_ctrl_cosim
adac [d_osc_en d_preset d_count_valid d_osc_fail d_count9 d_count8 d_count7
+ d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_search_sel d_s33 d_s32 d_s31 d_s30 d_s43 d_s42 d_s41 d_s40 d_code_valid]
+ [osc_en preset count_valid osc_fail count9 count8 count7
+ count6 count5 count4 count3 count2 count1 count0
+ search_sel s33 s32 s31 s30 s43 s42 s41 s40 code_valid] dac_rail

.control
set num_threads=1
tran 5n 100u

let last = length(time) - 1
let result = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let result = result + weight * (v(count$bit)[last] gt 0.9)
  let weight = weight * 2
end
let valid = v(count_valid)[last] gt 0.9
let fail = v(osc_fail)[last] gt 0.9
echo "count = $&result"
echo "count_valid = $&valid"
echo "osc_fail = $&fail"
.endc

.end
