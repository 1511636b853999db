gm_unit operating point on the bias block's lines
.include ../../top/orcbiquad.spice
.include ../../top/transducer.spice

* the filter at its nominal code supplies the bias lines
* Newton finds the bias cell's operating point at every corner with the filter
* around it, and falls back to a transient one at ss with the cell alone.
vsupply vdd 0 {vdd}
vsig sig 0 0
xsrc fip fin vcm sig transducer
xdut fip fin fop fon vcm vdd vdd 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fcomp vdd 0 orcbiquad
cfop fop 0 100f
cfon fon 0 100f
ecm cmb 0 vcm 0 1

* unit under test
xunit inp inn outp outn vdd xdut.vbn xdut.vbcas xdut.vbp vcmfb vdd 0 gm_unit
vinp inp cmb dc 0 ac 0.5
vinn inn cmb dc 0 ac -0.5
voutp outp cmb dc 0 ac 0
voutn outn cmb dc 0 ac 0

* cmfb line at the level that balances the branch
vctl vcmfb 0 0.6

.control
set num_threads=1

* find the line level that leaves no current in the held outputs, a surplus
* of load current flows into voutp
let lo = 0
let hi = @vsupply[dc]
repeat 30
  setplot const
  let mid = (lo+hi)/2
  alter vctl dc = $&mid
  op
  let above = i(voutp) gt 0
  set above = "$&above"
  destroy
  setplot const
  if $above
    let lo = mid
  else
    let hi = mid
  end
end
op
print v(vcm) v(vcmfb) i(voutp)
ac lin 1 2meg 2meg
let gu = real(i(voutp))
alter vinp ac = 0
alter vinn ac = 0
alter voutp ac = 0.5
alter voutn ac = -0.5
ac lin 1 2meg 2meg
let go = real(-i(voutp))
let intrinsic_gain = ac1.gu/go
let gu_us = ac1.gu*1e6
let go_ns = go*1e9
echo "gu_us = $&gu_us"
echo "go_ns = $&go_ns"
echo "intrinsic_gain = $&intrinsic_gain"
setplot op1
print @m.xunit.xtail.msky130_fd_pr__nfet_01v8[vds] @m.xunit.xtail.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xunit.xinp1.msky130_fd_pr__nfet_01v8[vds] @m.xunit.xinp1.msky130_fd_pr__nfet_01v8[vdsat]
print @m.xunit.xfixp1.msky130_fd_pr__pfet_01v8[vds] @m.xunit.xfixp1.msky130_fd_pr__pfet_01v8[vdsat]
.endc
.end
