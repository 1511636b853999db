* code switch in test mode, shared by the switch decks, whose code steps at 20 to 23 us

* test enable, raised once, search off so that the logic leaves the code to the bench
vtest test_drive 0 pwl(0 0 2.3u 0 2.302u {vdd})
vsearch search_drive 0 0

* saved vectors
.save v(outp) v(outn) v(xdut.v2p) v(xdut.v2n) v(vcm) v(comp) v(xdut.vbp) v(xdut.vbcas)

* KLU in place of the default sparse solver, for speed (doc/ci_time.rst,
* "Solver and operating points").
.option klu

.control
set num_threads=1
set xtrtol=7
let supply = @vsupply[dc]
let half = supply/2
tran 5n 26u 0 10n

* common-mode excursion from the first step to the end
let cm1 = (v(outp)+v(outn))/2
let cm2 = (v(xdut.v2p)+v(xdut.v2n))/2
let away1 = cm1 - v(vcm)
let away2 = cm2 - v(vcm)
meas tran away1_high max away1 from=20u to=26u
meas tran away1_low min away1 from=20u to=26u
meas tran away2_high max away2 from=20u to=26u
meas tran away2_low min away2 from=20u to=26u
let cm_excursion_mv = 1e3*max(max(abs(away1_high), abs(away1_low)), max(abs(away2_high), abs(away2_low)))
echo "cm_excursion_mv = $&cm_excursion_mv"

* bias lines against their level before the switch
meas tran vbp_before avg v(xdut.vbp) from=19u to=20u
meas tran vbp_high max v(xdut.vbp) from=20u to=26u
meas tran vbp_low min v(xdut.vbp) from=20u to=26u
meas tran vbcas_before avg v(xdut.vbcas) from=19u to=20u
meas tran vbcas_high max v(xdut.vbcas) from=20u to=26u
meas tran vbcas_low min v(xdut.vbcas) from=20u to=26u
let vbp_shift_mv = 1e3*max(abs(vbp_high - vbp_before), abs(vbp_low - vbp_before))
let vbcas_shift_mv = 1e3*max(abs(vbcas_high - vbcas_before), abs(vbcas_low - vbcas_before))
echo "vbp_shift_mv = $&vbp_shift_mv"
echo "vbcas_shift_mv = $&vbcas_shift_mv"

* oscillation before and after, node 1 amplitude and comparator period
* One period after the switch, which still fits at four and four units at ss.
let vd1 = v(outp)-v(outn)
meas tran before_pp pp vd1 from=18u to=20u
meas tran after_pp pp vd1 from=25u to=26u
let amp_before_mvpk = before_pp*500
let amp_after_mvpk = after_pp*500
echo "amp_before_mvpk = $&amp_before_mvpk"
echo "amp_after_mvpk = $&amp_after_mvpk"
meas tran before_first when v(comp)=half rise=1 td=17u
meas tran before_last when v(comp)=half rise=5 td=17u
meas tran after_first when v(comp)=half rise=1 td=23.5u
meas tran after_last when v(comp)=half rise=2 td=23.5u
let f_before_hz = 4/(before_last - before_first)
let f_after_hz = 1/(after_last - after_first)
echo "f_before_hz = $&f_before_hz"
echo "f_after_hz = $&f_after_hz"
rusage all
.endc
