orcbiquad code switch from six and six to four and four units while oscillating
.include harness/testmode.spice

* searched code from the bench, one unit a clk_ref cycle from 20 us, gm3 first
vsel search_sel 0 {vdd}
vs30 s30 0 pwl(0 {vdd} 22.002u {vdd} 22.004u 0)
vs31 s31 0 pwl(0 {vdd} 20.002u {vdd} 20.004u 0)
vs32 s32 0 0
vs33 s33 0 0
vs40 s40 0 pwl(0 {vdd} 23.002u {vdd} 23.004u 0)
vs41 s41 0 pwl(0 {vdd} 21.002u {vdd} 21.004u 0)
vs42 s42 0 0
vs43 s43 0 0

.include harness/switch.spice
.end
