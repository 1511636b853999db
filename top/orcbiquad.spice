* orcbiquad analog core, gm-c bandpass biquad with oscillator test mode
.subckt orcbiquad inp inn outp outn vcm tune3_0 tune3_1 tune3_2 tune3_3 tune4_0 tune4_1 tune4_2 tune4_3
+ search_sel search3_0 search3_1 search3_2 search3_3 search4_0 search4_1 search4_2 search4_3 pd
+ osc_en preset comp vdd vss

* bias
xbias vbn vbnloop vbcas vbp vcm wake pd vdd vss bias

* gm1, input onto node 1
xgm1a inp inn outp outn vdd vbn vbcas vbp vcmfb1 vdd vss gm_unit
xgm1b inp inn outp outn vdd vbn vbcas vbp vcmfb1 vdd vss gm_unit

* gm2, inputs crossed for damping
xgm2a outn outp outp outn vdd vbn vbcas vbp vcmfb1 vdd vss gm_unit
xgm2b outn outp outp outn vdd vbn vbcas vbp vcmfb1 vdd vss gm_unit

* gm3 with c2, node 1 onto node 2
xgm3 outp outn v2p v2n units3_0 units3_1 units3_2 units3_3 vbn vbcas vbp vcmfb2 vdd vss gm_integrator

* gm4 with c1, node 2 crossed back onto node 1
xgm4 v2n v2p outp outn units4_0 units4_1 units4_2 units4_3 vbn vbcas vbp vcmfb1 vdd vss gm_integrator

* common-mode loops
xcm1 outp outn vcm vcmfb1 vbnloop wake pd vdd vss cmfb
xcm2 v2p v2n vcm vcmfb2 vbnloop wake pd vdd vss cmfb

* test mode
xngm outp outn v2p v2n osc_en preset vbn pd wake vdd vss ngm
xcomp outp outn comp osc_en vbn vdd vss comparator

* tuning code, the pins or the searched code
xmux search_sel tune3_0 tune3_1 tune3_2 tune3_3 tune4_0 tune4_1 tune4_2 tune4_3
+ search3_0 search3_1 search3_2 search3_3 search4_0 search4_1 search4_2 search4_3
+ units3_0 units3_1 units3_2 units3_3 units4_0 units4_1 units4_2 units4_3 vbn vbcas vbp vcmfb1 vcmfb2 vdd vss tune_mux

* gm1 and gm2 unit wires, 1 ff an input and 1.5 ff an output a unit
cu1p outp vss 8f
cu1n outn vss 8f
cuip inp vss 2f
cuin inn vss 2f

* inter-block wires
cw1p outp vss 20f
cw1n outn vss 20f
cw2p v2p vss 20f
cw2n v2n vss 20f
cwbn vbn vss 50f
cwbnloop vbnloop vss 20f
cwbp vbp vss 50f
cwcas vbcas vss 50f
.ends orcbiquad
