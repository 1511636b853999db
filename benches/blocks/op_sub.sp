scratch op subset
xbias vbn vbcas vbp vcm ingm vdd 0 bias
vsupply vdd 0 {vdd}
ecm cmb 0 vcm 0 1
vi1p v1p cmb 0
vi1n v1n cmb 0
xgm3 v1p v1n v2p v2n vdd vdd vdd vdd vbn vbcas vbp vcmfb2 vdd 0 gm_integrator
vfix vcmfb2 0 0.3518
rl2p v2p cmb 1meg
rl2n v2n cmb 1meg
.nodeset v(xbias.ngate)=0.78 v(xbias.pgate)=0.6
.control
set num_threads=1
op
print v(v2p) v(vcm) v(vcmfb2)
.endc
.end
