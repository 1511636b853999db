orcbiquad code switch from six and six to eight and eight units while oscillating
.include harness/testmode.spice

* searched code from the bench, one unit a clk_ref cycle from 20 us, gm3 first
vsel search_sel 0 {vdd}
vs30 s30 0 {vdd}
vs31 s31 0 {vdd}
vs32 s32 0 pwl(0 0 20.002u 0 20.004u {vdd})
vs33 s33 0 pwl(0 0 22.002u 0 22.004u {vdd})
vs40 s40 0 {vdd}
vs41 s41 0 {vdd}
vs42 s42 0 pwl(0 0 21.002u 0 21.004u {vdd})
vs43 s43 0 pwl(0 0 23.002u 0 23.004u {vdd})

.include harness/switch.spice
.end
