tune_mux check

vdd vdd 0 {vdd}

* select from the logic, 2 ns edges as its dac bridge
vsel sel 0 pwl(0 0 20n 0 22n {vdd} 3020n {vdd} 3022n 0)

* pins 0011 on both arrays, searched code 0111 and 0001, so that every pair of
* levels is on some bit
vp30 p30 0 {vdd}
vp31 p31 0 {vdd}
vp32 p32 0 0
vp33 p33 0 0
vp40 p40 0 {vdd}
vp41 p41 0 {vdd}
vp42 p42 0 0
vp43 p43 0 0
vs30 s30 0 {vdd}
vs31 s31 0 {vdd}
vs32 s32 0 {vdd}
vs33 s33 0 0
vs40 s40 0 {vdd}
vs41 s41 0 0
vs42 s42 0 0
vs43 s43 0 0

* bias lines near their levels in the filter
vbn vbn 0 0.68
vbcas vbcas 0 1.2
vbp vbp 0 0.55
vcmfb1 vcmfb1 0 0.74
vcmfb2 vcmfb2 0 0.74

xdut sel p30 p31 p32 p33 p40 p41 p42 p43 s30 s31 s32 s33 s40 s41 s42 s43
+ t30 t31 t32 t33 t40 t41 t42 t43 vbn vbcas vbp vcmfb1 vcmfb2 vdd 0 tune_mux

* one unit's enable gates and wire on each output
ct30 t30 0 5f
ct31 t31 0 5f
ct32 t32 0 5f
ct33 t33 0 5f
ct40 t40 0 5f
ct41 t41 0 5f
ct42 t42 0 5f
ct43 t43 0 5f

.control
set num_threads=1
tran 0.01n 6000n 0 0.05n
let supply = @vdd[dc]
let half = supply/2

* outputs whose pin and searched level agree must not move
meas tran high_low min v(t30) from=10n to=6000n
meas tran low_high max v(t33) from=10n to=6000n
let glitch_mv = 1e3*max(supply - high_low, low_high)
echo "glitch_mv = $&glitch_mv"

* delay from select to a changing output
meas tran rise_ns trig v(sel) val=half rise=1 targ v(t32) val=half rise=1
meas tran fall_ns trig v(sel) val=half rise=1 targ v(t41) val=half fall=1
let delay_ns = 1e9*max(rise_ns, fall_ns)
echo "delay_ns = $&delay_ns"

* static current with either select
* The stacks' inner nodes settle through off devices at nanoamps, and the
* cancelling gates' channels return over about a microsecond, so the windows sit
* at the end of each 3 us half.
meas tran idd_search avg i(vdd) from=2800n to=3000n
meas tran idd_pins avg i(vdd) from=5800n to=6000n
let idd_na = 1e9*max(abs(idd_search), abs(idd_pins))
echo "idd_na = $&idd_na"
.endc
.end
