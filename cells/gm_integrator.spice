* integrator, eight gm units onto a cross-connected mim capacitor
.subckt gm_integrator inp inn outp outn tune0 tune1 tune2 tune3 vbn vbcas vbp vcmfb vdd vss

* units 0 to 3 always on
xu0 inp inn outp outn vdd vbn vbcas vbp vcmfb vdd vss gm_unit
xu1 inp inn outp outn vdd vbn vbcas vbp vcmfb vdd vss gm_unit
xu2 inp inn outp outn vdd vbn vbcas vbp vcmfb vdd vss gm_unit
xu3 inp inn outp outn vdd vbn vbcas vbp vcmfb vdd vss gm_unit

* units 4 to 7 on the thermometer pins
xu4 inp inn outp outn tune0 vbn vbcas vbp vcmfb vdd vss gm_unit
xu5 inp inn outp outn tune1 vbn vbcas vbp vcmfb vdd vss gm_unit
xu6 inp inn outp outn tune2 vbn vbcas vbp vcmfb vdd vss gm_unit
xu7 inp inn outp outn tune3 vbn vbcas vbp vcmfb vdd vss gm_unit

* integrating capacitor, halves swapped so each node carries one bottom plate
xcp outp outn sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   ; 2 x 2.0 pf with parasitics sets f0 at 2 mhz
xcn outn outp sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends gm_integrator
