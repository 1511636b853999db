* test-mode harness, filter with its logic, source and tester clocks
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice
.include nodesets.spice
.include $ROOT/build/cosim/orcbiquad_ctrl_cosim.inc

vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc inp inn vcm sig transducer
xdut inp inn outp outn vcm t30 t31 t32 t33 t40 t41 t42 t43 search_sel s30 s31 s32 s33 s40 s41 s42 s43 pd osc_en preset comp vdd 0 orcbiquad
cloadp outp 0 100f
cloadn outn 0 100f
ccomp comp 0 10f

* tuning pins, nominal 0011
vt30 t30 0 {vdd}
vt31 t31 0 {vdd}
vt32 t32 0 0
vt33 t33 0 0
vt40 t40 0 {vdd}
vt41 t41 0 {vdd}
vt42 t42 0 0
vt43 t43 0 0

* tester side, 2 ns edges through 1 kohm
vclk clk_drive 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_drive clk_ref 1k
vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_drive rst_n 1k
rtest test_drive test_en 1k
vpd pd_drive 0 0
rpd pd_drive pd 1k
rsearch search_drive search_en 1k

* logic, thresholds at vdd/2 on both sides of the bridge
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
aadc [clk_ref rst_n test_en pd search_en comp]
+ [d_clk_ref d_rst_n d_test_en d_pd d_search_en d_comp] adc_half
actrl [d_clk_ref d_rst_n d_test_en d_pd d_search_en d_comp]
+ [d_osc_en d_preset d_count_valid d_osc_fail d_count9 d_count8 d_count7
+ d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_search_sel d_s33 d_s32 d_s31 d_s30 d_s43 d_s42 d_s41 d_s40 d_code_valid]
+ orcbiquad_ctrl_cosim
adac [d_osc_en d_preset d_count_valid d_osc_fail d_count9 d_count8 d_count7
+ d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [osc_en preset count_valid osc_fail count9 count8 count7
+ count6 count5 count4 count3 count2 count1 count0] dac_rail
ccount count0 0 1f
