* orcbiquad test-mode comparator
.subckt comparator inp inn out en vbn vdd vss

* input pair and mirror load
xinput_p mirror inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2 um2 keeps input capacitance low at 2.8 mv vt sigma
xinput_n stage1 inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xinput_p
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low vt for headroom at ss cold and cm 1.15 v, 16 um2 for offset
xload stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xload_diode
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4 ua at 1 ua/um

* Stage1 swings nearly rail to rail and xinput_n drops into triode at each decision, which kicks
* charge into inn. xneutral puts a matching charge on inp, so the filter sees the kick as common mode.
xneutral stage1 inp stage1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the pair area matches the triode charge of xinput_n

* gain stage and buffer
xgain stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the load w/l carries the sink current at balance
xsink stage2 sink_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 ua at 0.5 ua/um, twice the tail gate area
xbuffer_n out stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum drives 10 ff
xbuffer_p out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; wider for similar edges

* local bias
* The switch sits in the drain of xref, so vbn keeps the same gate load in both states and only
* the channel charge of xref moves when en toggles.
xref ref vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 0.5 ua, the only gate on the shared line
xref_switch pbias en ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xref_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate area for a fast wake
xmirror_tail tail_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 ua
xtail_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 1 ua/um like the vbn diode

* The sink line charges at half the rate of the tail line. Stage1 starts from vdd and should
* settle before stage2 can pull low, so that a wake never adds a second edge in a period.
xmirror_sink sink_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 ua
xsink_diode sink_bias sink_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 ua/um

* enable
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* hold every branch off while en is low
xhold_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no current
xhold_tail tail_bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no current
xhold_sink sink_bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no current
xhold_mirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no current
xhold_stage1 stage1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, no current
xhold_stage2 stage2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, enough to hold out low

* wire estimates, about 20 um of local metal per net at 0.1 ff/um
cwire_tail tail vss 2f
cwire_mirror mirror vss 2f
cwire_stage1 stage1 vss 2f
cwire_stage2 stage2 vss 2f
cwire_pbias pbias vss 2f
cwire_tail_bias tail_bias vss 2f
cwire_sink_bias sink_bias vss 2f
cwire_enb enb vss 1f

.ends comparator
