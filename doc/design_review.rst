Design review
=============

The plan was reviewed by reading it against the specification before design work.
Each finding changed the plan as the table says. The status column gives the state
of the first cut at the typical corner; rows that depend on parts not yet built
are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - DR1
     - serious
     - A tuning decoder behind d_cosim has no effect in .op, .ac or .noise, so the
       ac and tune benches would read one f0 at every code.
     - The analog core takes static thermometer pins tune3[3:0] and tune4[3:0],
       driven by bench sources. Test-mode logic drives only osc_en and preset.
     - ac prints f0_44_hz and f0_88_hz, tune prints all 25 codes. Met at tt.
   * - DR2
     - serious
     - Gm3 and Gm4 compress at the oscillation amplitude, so the count reads 4 to 8
       percent below the AC centre frequency.
     - The tester scales the count by k_osc = 1/(1 - d), one fixed number from the
       model at the typical corner.
     - trim prints k_osc and count_error_pct. k_osc = 1.06417 from the filter
       model at tt_027C_1v80 (model/orcbiquad/oscillator_table.py, with the
       model's ratio at all 25 codes). count_error 0.56 (tt), 1.92 (ss) and 1.40
       (ff) percent, Gm3 and Gm4 extracted.
   * - DR3
     - serious
     - With the whole load under common-mode control the node-1 loop has a second
       pole near 2 MHz and 11 to 28 degrees of margin.
     - A fifth of each load's current is under common-mode control at tt. The
       controlled device (w=2 l=2) is short, so the control line stays light, and
       it can carry twice its nominal share, which the slow corner needs.
     - cmfb bench, Middlebrook probe on each control line, at every corner.
       powerup bench at four and eight units. Since the loads are drawn as
       fingers the controlled share is 31 to 39 percent (operating point of the
       ac deck at the three corners), and the margins stay at 71.5 degrees or
       more at four, six and eight units.
   * - DR4
     - serious
     - A plain pair at l = 1 to 4 um has an intrinsic gain of 70 to 185, and the
       active units alone shift Q by 4 to 12 percent.
     - NMOS cascodes on the input pair and pmos loads at l = 8 um.
     - unit_op block deck (make blocks) on the bias block's lines, schematic: gm over output conductance
       1014 at tt_027C_1v80, 840 at ff_125C_1v98, 714 at ss_n40C_1v62.
   * - DR5
     - serious
     - The span rows have 0.25 and 0.5 percent of headroom, and the on-state gate
       capacitance of each enabled unit breaks them above about 7 fF.
     - Input devices w=0.7 l=1.5 (1.05 um2), about 2 fF differential between on
       and off.
     - tune bench at every corner.
   * - DR6
     - serious
     - The count domain has no clock while the oscillator is stopped, so reset never
       reaches it and an aborted run can leave a partial count marked valid.
     - Asynchronous clear of the count domain by rst_n and test_en low, count
       cleared when the synchronised gate rises, count_valid only after the
       returned gate was seen high then low, osc_fail on time-out.
     - rtl/tb/orcbiquad_ctrl_tb.sv against its reference model, every output
       every 250 ns: static comparator, test_en dropped at each cycle from 0 to 96
       and raised again, reset during a run, 24 seeded random comparator
       frequencies. failures = 0, and 269 with the planted one-flop gate
       synchroniser.
   * - DR7
     - moderate
     - A preset that holds node 1 while Gm3 integrates it onto node 2 starts the
       oscillation clipped, differently at each corner.
     - Preset shorts C2 and shorts C1 through a low-threshold transmission gate
       that a 3 uA built-in imbalance crosses. Both release on one edge.
     - osc prints node1_release_mv and node2_release_mv.
   * - DR8
     - moderate
     - An adc_bridge with in_low below in_high passes an unknown state to Icarus,
       and every edge clocks twice.
     - Every adc_bridge has in_low equal to in_high at vdd/2.
     - trim count against the AC centre frequency.
   * - DR9
     - moderate
     - A fixed vcm leaves the tail 91 mV at ss, -40 C, 1.62 V.
     - vcm comes from a replica of the input device and tail in the bias block.
     - unit_op block deck at ss_n40C_1v62, schematic: tail Vds 186 mV against Vdsat 92 mV,
       input Vds 231 mV against 142 mV, vcm 1.028 V.
   * - DR10
     - moderate
     - A 4 MOhm res_high_po sense resistor has about 0.6 pF of its own, and at
       2 MHz its distributed loss is several times the lumped 1/R.
     - Each sense resistor is eight series segments, and every pair of segments is
       bridged by a 0.6 pF MIM capacitor, so the AC profile along the string is
       linear and the loss stays near the lumped 1/R.
     - sense bench, row sense_loss.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - No.
     - Case
     - Outcome
     - Test or run
   * - R1
     - test_en low cleared the count domain at once but reached the sequencer only
       through clk_ref, so a tester that stops clk_ref with test_en left the
       oscillator running, and a short low pulse restarted a gate part way.
     - Fixed. test_en low resets the whole sequencer asynchronously, including
       osc_en, preset and count_valid, and its release passes the two clk_ref
       flip-flops.
     - logic testbench cases: clk_ref stopped with test_en, 0.4 us pulse at gate
       cycle 40.
   * - R2
     - An oscillation that dies inside the gate leaves the returned gate high for
       ever, so neither count_valid nor osc_fail rises.
     - Fixed. The eight-cycle time-out also covers the fall of the returned gate.
       osc_fail means no complete count.
     - logic testbench case: oscillation stopped inside the gate.
   * - R3
     - The loss of a long res_high_po string at 2 MHz does not depend on its length,
       and alone it exceeds the Q budget.
     - Fixed by the bridged string of DR10, kept as the row sense_loss.
     - sense bench.

Findings after the first cut
----------------------------

The first cut was read as netlists and waveforms at the three corners, and the
planned revision was then reviewed by reading. The status column gives the state
after the revision. Figures come from ``signoff run signoff/orcbiquad.toml`` with
Gm3 and Gm4 extracted from the drawn array and the other blocks simulated from
their schematics, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 22 10

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR11
     - serious
     - Off units left their tail and cascode sources floating. At ss_n40C_1v62
       Newton failed for every bench, f0 at four and four units moved with the
       history (1.1706 against 1.1796 MHz), and tune_step read 12.62 percent.
     - An off unit has its cascode gate switched to vss by a local PMOS pass and
       pull-down, and its tail node pulled to vss. The bias start-up pull-up is
       gated by vbn, so the core cannot rest off (doc/failures.rst, "Bias core
       resting off").
     - tune bench row tune_history (four and four units first and after every
       other code): 0 percent at all three corners. tune_step 11.78 to 11.79
       percent. No bench of the sign-off run falls back to a transient operating
       point at any corner.
     - met. The unit_op and ngm_ratio block decks now take their bias lines from
       a whole filter and converge at every crossing (doc/failures.rst, "Block
       decks on the bias cell alone").
   * - DR12
     - serious
     - Amplitude with mismatch fell to 56.6 mV in one sample at a ratio of 1.28.
     - The ngm tail takes its current from a weak-inversion beta multiplier of its
       own, n vt ln 8 over a res_high_po string, so the pair's gm follows 1/R as
       gm2 does. The tail's l=6 fingers against the diode's l=2 make the ratio fall
       with temperature, and their narrower width makes it follow gm2 over process.
     - osc bench with the matched core: 106.5 (ss), 113.7 (tt), 112.8 (ff) mV, and
       89.0, 114.6 and 120.9 mV at ff_125C_1v62 and the low and high passives
       (signoff sim benches/crossings.toml osc at each crossing). Osc with five
       mismatch samples on the matched core was not run. The ngm_ratio deck's
       five samples spread the ratio by 2.8 percent sigma at tt_027C_1v80 and 2.1
       percent at ff_125C_1v98.
     - met at the three corners and the four crossings without mismatch; the
       mismatch rows wait for their runs (doc/failures.rst, "Ngm tail on a
       reference of its own")
   * - DR13
     - serious
     - The common modes sat 13 to 50 mV below vcm, and more error-amplifier gain
       would cost the node-1 margin.
     - vbp comes from a replica unit in the bias cell whose drain a slow servo
       holds at vcm. The replica's controlled loads take their gate from a quarter
       copy of the cmfb amplifier, so the array loops correct only mismatch.
     - project row common_mode_static (ac bench, worst of four, six and eight
       units): 0.12 (ss) to 3.43 (ff) mV. cmfb bench at four, six and eight units:
       node 1 at least 76.5 degrees, node 2 at least 71.7.
     - met
   * - DR14
     - serious
     - Test entry swung both common modes by 0.3 to 0.6 V for 3 us, and the
       preset release removed 3 uA from v1p alone.
     - Both ngm currents run in both modes and are steered at their drains from
       one osc_en edge (tail to vdd, supply to vss in normal mode). A 1 uA start
       finger of the supply moves from v1n to v1p while preset is high, so the
       start imbalance carries no common mode.
     - project row test_mode_common_mode (osc bench, entry, preset release and
       exit): 6.8 to 8.9 mV.
     - met
   * - DR15
     - serious
     - Pulling the idle ngm's source node to vss would turn the cross pair fully
       on and latch the filter in normal mode.
     - The source node is held by a ladder on vbn that passes 1 to 2 nA, never by
       a rail.
     - ac bench prints ngm_source_v and ngm_idle_na: 0.48 V and 1.0 nA (ss), 0.58 V
       and 1.6 nA (tt), 0.73 V and 2.1 nA (ff). Every normal-mode row.
     - met
   * - DR16
     - serious
     - The w=0.7 input devices could not be split into common-centroid fingers
       that the KLayout deck accepts.
     - Two fingers of w=0.42 l=1.25 a side in the unit and in every bias replica.
       The load pairs are drawn as ABBA groups too, so the schematic carries the
       same fingers (doc/failures.rst, "Load pairs drawn as fingers").
     - ac, tune and hd3 at the three corners with the array extracted:
       f0_typical 1.99 MHz, spans 0.6669 and 1.3334, HD3 -57.3 dBc or better.
     - met

Findings after the model
------------------------

These were found while the model and the crossings were run against the revised
circuit, and fixed in the step that matched the bias. Figures are schematic for the
bias, the ngm and the cmfb amplifiers, with Gm3 and Gm4 extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 18 12

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M1
     - serious
     - The constant-gm core's own mismatch moves every unit's gm. Over five samples
       of the ac bench at tt_027C_1v80 the untrimmed f0 read 1.49 to 2.14 MHz
       (sigma 14 percent), and ten samples of other seeds 9.4 (tt), 11.8 (ss) and
       7.1 (ff) percent. A part can be tuned into 1.7 to 2.3 MHz only if its
       nominal-code f0 lies between 1.275 and 3.45 MHz, so about two sigma below
       nominal at the slow corner fell outside.
     - The core fingers are the unit input finger scaled by five in w and l,
       sixteen against two (a ratio of eight), the PMOS mirrors four fingers of
       w=20 l=4 (sixteen times the former area at the same W/L), and the vbn diode
       two strings of four unit-tail fingers. No current was added to the core.
       The budget and each group's share are in doc/mismatch.rst.
     - Rows f0_spread and f0_coverage, ac bench with ten samples at the three
       corners.
     - met. Ten samples read 1.15 (tt), 1.36 (ss) and 0.92 (ff) percent sigma, and
       mean less and plus three sigma lies within 1.516 to 2.648 MHz (signoff sim
       signoff/orcbiquad.toml ac --samples 10 at each corner).
   * - M2
     - serious
     - The test-mode amplitude followed the bias resistor's corner, because the ngm
       tail followed about 1/R^1.4 and gm2 1/R^0.9, and missed 80 to 130 mV at
       three crossings. A 1/R reference of the ngm's own mended the crossings but
       spread the amplitude over 54.6 to 226.8 mV with the old core's mismatch.
     - On the matched core of M1 the ngm tail takes a 1/R current from a
       weak-inversion reference of its own, with its mirror sized for matching
       (doc/failures.rst, "Ngm tail on a reference of its own"). An earlier note
       held that a core matched to 2 percent would draw over 100 uA. That holds
       for width alone, and area at the same W/L costs no current.
     - make crossings, amplitude and amplitude_mismatch, make osc-mismatch.
     - met at the corners and crossings. The amplitude reads 89.3 to 120.8 mV at
       the four crossings (make crossings) and 91.8 to 117.4 mV (ss) and 101.5 to
       122.2 mV (ff) over five samples (make osc-mismatch), the ff sample at
       122.2 mV 7.8 mV from the limit. The ngm ratio at ff_125C_1v62 (1.108) stays
       in signoff/pending.
   * - M3
     - moderate
     - The static common-mode error of the two integrating nodes, 10 mV or less at
       every corner without mismatch, read 2.8 to 12.8 mV over five mismatch
       samples at tt_027C_1v80 (2.27 to 14.27 mV over ten).
     - Traced with make cm-trace. The bias block's replica tail moved both common
       modes by 5.2 mV per mV, because it sets vbp for all twenty units, and the
       error pairs, the unit tails and the replica's quarter cmfb added the rest,
       about 10 mV sigma at node 1. Sizing alone cannot reach 10 mV in every sample,
       because the correction currents come from the units and more loop gain
       costs the margin. Each cmfb amplifier now has a slow integrator (a 32 um2
       pair, three mirrors, 22 nA into 2.5 pF) that moves the error pair's
       reference gate until the sensed common mode equals vcm, so the error is the
       integrator's own offset and the replica's share falls to 0.03 mV per mV.
       Three earlier integrators failed on margin or on the power-up latch
       (doc/failures.rst, "Common modes with mismatch" and "Integrator in the cmfb
       amplifier").
     - Row common_mode_mismatch, ac bench with ten samples at tt_027C_1v80; the
       cmfb margins and the powerup bench at the three corners; make cm-trace.
     - met. Ten samples read 0.50 to 3.96 mV at tt_027C_1v80 (signoff sim
       signoff/orcbiquad.toml ac --samples 10), and the margins 70.4 (tt), 76.7
       (ss) and 65.1 (ff) degrees.
   * - T1
     - moderate
     - A trim run on a mismatch sample at ss_n40C_1v62 put the nominal-code f0 at
       1.33 MHz, the count at 76, below the tester procedure's window of 77 to 207,
       and the count error at 4.9 percent.
     - The matched core of M1 keeps the nominal-code f0 at ss_n40C_1v62 within
       1.504 to 1.647 MHz (mean less and plus three sigma). make trim-mismatch runs
       the trim bench with five samples at the slow and fast corners and holds each
       count to the window (doc/tester_procedure.rst, "Counts with mismatch").
     - make trim-mismatch
     - counts 88 to 94 (ss) and 154 to 161 (ff), all inside the window, and f0
       at the chosen code 1.89 to 2.10 MHz. The count error reaches 5.59 percent
       in one sample at ss, listed in signoff/pending.
   * - DR21
     - serious
     - CI took 28 minutes on 8 cores and about 180 CPU-minutes, and the rows of
       this step add ten samples of the ac bench at three corners.
     - The count transient runs at the analog truncation tolerance and stops
       0.5 us after count_valid, the osc bench leaves test mode at 30 us and ends at
       33 us, the tune sweeps span 0.6 to 6 MHz, and every deck saves only what it
       reads (doc/ci_time.rst).
     - .ci/run on a clean clone, wall time and CPU-minutes.
     - met. The clean-clone run of commit 18d8853 took 19.5 minutes on 8 cores
       and 107.8 CPU-minutes (doc/ci_time.rst, "Clean-clone run with the units
       lines out of the nodesets"), once the nodesets no longer held the units
       lines that tune_mux drives. The clean-clone run of commit 2bf143c, with
       power-down and the search, had taken 33.9 minutes on 8 cores and 195.6
       CPU-minutes (doc/ci_time.rst, "Clean-clone run with power-down and the
       search"). Before that, a clean-clone run at commit 8b6aa08 took 37.4
       minutes on 8 cores and
       228 CPU-minutes, over both budgets (doc/ci_time.rst, "Clean-clone run with
       the matched ngm"). Every deck but the noise decks now solves with KLU, the
       decks of the whole filter start Newton from nodesets of its operating point
       at the three corners in place of about a thousand iterations of gmin
       stepping, the ac deck keeps the operating points of its ac analyses and the
       hd3 tone settles for 5 us (doc/ci_time.rst, "Solver and operating points").
       The clean-clone run of commit 7110825 took 19.2 minutes on 8 cores and 118
       CPU-minutes (doc/ci_time.rst, "Clean-clone run with KLU and nodesets").

Findings after the matched bias
-------------------------------

The matched bias was read as netlists and waveforms from a clean-clone sign-off
run, the project's trim runs over mismatch and the crossings, and the count's
accuracy was then reviewed by reading. Figures are schematic for the bias, ngm,
cmfb, comparator and the Gm1 and Gm2 units, with Gm3 and Gm4 extracted, unless the
row says model.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 18 12

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - M4
     - serious
     - The count error rose to 3.995 percent at ss_n40C_1v62 (0.86 tt, 2.31 ff),
       because the matched bias raised the amplitude to 106.6 to 113.8 mV and the
       compression at ss, where the unit's gm/Id is 15.4, grew with it. One of five
       mismatch samples at ss read 5.59 percent.
     - The amplitude now rises with temperature (DR22), and the oscillator table is
       the midpoint of the model's predictions at the three corners (DR23), so the
       error of one fixed table falls evenly on the slow and fast corners.
     - count_error, count_error_margin and count_error_stretch at the three
       corners, make trim-mismatch, make crossings.
     - partly met. count_error_margin is met at the three corners (0.42, 1.19 and
       1.24 percent, trim), the crossings read 0.18 to 1.98 percent (make
       crossings), and over mismatch 14 of 15 samples read 0.24 to 2.81 percent
       (make trim-mismatch). One sample at ss_n40C_1v62 reads 4.68 percent against
       4, within the 5 percent of count_error, listed in signoff/pending with three
       recorded attempts (doc/tester_procedure.rst, "Counts with mismatch").
   * - DR22
     - serious
     - No room in 80 to 130 mV for an amplitude that follows the units' linear
       range. At 125 C the supply alone moved the ngm ratio from 1.108 (1.62 V) to
       1.169 (1.98 V, with low passives) and the amplitude from 89.3 to 113.4 mV,
       and mismatch spread it over 91.8 to 117.4 mV at ss.
     - Both branches of the ngm's reference are cascoded from one self-biased node,
       so the ratio moves 0.25 percent over the supply at tt and 0.20 percent at
       125 C (it moved 3.1 and 2.5 percent). The tail diode is six columns of the
       tail's own finger beside two columns of l=2 fingers, so the ratio stays
       nearly flat over temperature (1.242 ss, 1.227 tt, 1.182 ff) and the
       amplitude follows the pair's own tanh limit upward, 93.2, 106.4 and 118.0 mV
       at ss, tt and ff.
     - amplitude and amplitude_mismatch, make crossings, make osc-mismatch,
       ngm_ratio over the supply.
     - partly met. Over the supply the ratio moves 0.25 percent at tt and 0.20 percent
       at 125 C (ngm_ratio at 1.62 and 1.98 V), and the amplitude holds 80 to 130 mV at
       every crossing (94.8 to 119.1 mV, make crossings). The ratio's mismatch spread
       is 1.82 (tt) and 2.41 (ss) percent sigma over 40 samples against 2, with gm2's
       two units alone 1.64 and 2.17 and the ngm's tail against its reference 0.76
       and 1.02, and near a ratio of 1.2 the amplitude moves about 4.8 times as fast,
       so five samples read 79.1 to 109.8 mV at ss and 104.5 to 132.6 mV at ff (make
       osc-mismatch), one sample outside 80 to 130 mV at each end, listed in
       signoff/pending. A doubled tail diode cut the tail's share to 0.63 percent at
       tt but the ratio's spread only to 1.74 percent, and slowed the reference's
       start-up to 9.02 us of its 10 (doc/tester_procedure.rst, attempt 3), so it was
       not adopted. The window budget with 8 mV to either limit is not met over
       mismatch while gm2's own spread stands.
   * - DR23
     - serious
     - One count is 1.1 percent at ss, and the model's ratio at tt was 0.7 percent
       above the transistors'.
     - The test-mode model is solved in time on its two node equations with the
       measured curves of the unit and the ngm, each block read at the loop's own
       frequency. The table is the midpoint of the model's three corners, so the
       targets of 3 percent at the corners and 4 percent over mismatch and at the
       crossings keep one count inside the 5 percent limit. The gate stays at 64
       cycles.
     - count_error_margin at the three corners; make model-corners.
     - met at the corners. The model's f_osc/f0 is within 0.18 percent of the
       transistors' at the three corners and four crossings (make model-corners), and
       the count error reads 0.42, 1.19 and 1.24 percent at tt, ss and ff, so the
       2 percent stretch is met in that run, for the gate timing of the trim bench.
   * - DR24
     - serious
     - At ff_125C_1v62 the old fit gave d near 2.9 percent, so the count read about
       4.4 percent high, and one count more would pass 5 percent.
     - The supply dependence of DR22 is gone, and the count error is held at each
       crossing and over mismatch at ff_125C_1v62.
     - make crossings (crossing_count_error, 4 percent), make trim-mismatch at
       ff_125C_1v62.
     - met. The count error at the four crossings reads 0.93 (ss_n40C_1v62), 1.98
       (ff_125C_1v62), 0.18 (ss_027C_1v80_rclow) and 0.86 percent
       (ff_027C_1v80_rchigh), and the five mismatch samples at ff_125C_1v62 read
       0.31 to 2.51 percent with counts of 118 to 125 and f0 at the chosen code 1.921
       to 1.988 MHz.
   * - DR25
     - serious
     - Degeneration to cut the compression by three needs about 20 uA more in the
       on units and reads about 102 uA at tt.
     - Not used. The amplitude law of DR22 brings the corners' compression within
       the count's targets with no added current, and the ngm's tail and pair
       supply stay steered in normal mode for test entry (DR14).
     - supply_current at tt, test_mode_common_mode.
     - not needed. The supply current at tt reads 82.2 uA.
   * - DR26
     - moderate
     - A fit of d = 1.16 percent + 3.41e-6 (A gm/Id)^2 suggested 1.2 points of d
       that do not fall with the amplitude.
     - The model splits d into a constant part, taken as the shift that remains
       with the unit's compression removed, and a compression part. The constant
       part is 0.27 to 0.36 percent at every corner and crossing: the powered ngm's
       capacitance 0.13 to 0.17, the comparator 0.04 to 0.06, harmonics 0.01 to
       0.04 and node 2's loss and excess phase 0.08 to 0.10. The 1.2 points of the
       fit were the compression per (A gm/Id)^2 rising from ss to ff, which one
       coefficient absorbed as a constant.
     - make model-corners (doc/model_corners.rst).
     - met (doc/model.rst, doc/model_corners.rst).
   * - M5
     - moderate
     - At the crossing ss_n40C_1v62 with nominal passives Newton failed at code
       (8, 6) reached from (8, 5), and f0_8_6_hz read 0.
     - Each cmfb integrator's hold node had no DC path but its 2.1 Gohm output, a
       DC gain of about 540 inside the common-mode loop. A gain limit from hold
       back onto hold brings it to about 21 (doc/failures.rst, "Operating point of
       the tune bench at a crossing").
     - tune in make crossings (crossing_tune_step, crossing_tune_history) and at
       the three corners.
     - met. Every code is found by dynamic gmin stepping at the four crossings and
       the three corners, and tune_step reads 11.78 to 11.79 percent.
   * - T2
     - moderate
     - The tester procedure rejected counts outside its window in words, but the
       code applied no window.
     - count_window in model/orcbiquad/tester.py computes the window from the
       f0_coverage range, the table's nominal ratio and the gate, and
       f0_from_count rejects a nominal-code count outside it or one that is not a
       whole number.
     - tests/test_tester.py (inside, both edges, outside both ends, garbled).
     - met.

Findings for power-down and the code search
-------------------------------------------

DR17 to DR20 come from the review of power-down and the on-chip code search, M6
from the powerup bench at a crossing, and DR27 from a longer wake-up run. Figures
are schematic with Gm3 and Gm4 extracted, from runs of this step with
orcbiquad_ctrl in d_cosim, unless a row names the RTL.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 18 12

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR17
     - serious
     - A pin-or-search mux inside the logic would sit behind d_cosim, whose outputs
       are zero in .op, .ac and .noise, so units 4 to 7 would be off in every AC
       bench and tune would read one f0 at all 25 codes, as in DR1.
     - tune_mux, a static CMOS cell in the analog core between the tune pins and
       the arrays. The logic drives only search_sel, low when idle, and the
       searched code. A third pair in each bit keeps a bit whose pin and searched
       level agree from glitching when search_sel changes (doc/failures.rst,
       "Tuning mux glitch on select falling").
     - ac and tune at the three corners with search_sel low, against the
       clean-clone run of commit b2b250f (signoff sim signoff/orcbiquad.toml ac
       tune at each corner). The trim bench prints the logic's code (search_n3,
       search_n4) and search_disagreements.
     - met. f0 reads 1999511 (tt), 1574887 (ss) and 2578231 Hz (ff) as before,
       and every other ac and tune figure is within 8e-5 of its value there,
       relative. The logic's code equals the tester procedure's at the three
       corners: (6, 6), (8, 7) and (5, 4).
   * - DR18
     - serious
     - If pd cleared the searched code, every wake-up of a duty-cycled receiver
       would return to the nominal code, 1.71 MHz at ss before mismatch, and a new
       search per burst would cost about 95 us of deaf, oscillating filter.
     - The held code and code_valid are registers on clk_ref in orcbiquad_ctrl that
       only rst_n clears. pd and test_en low clear the run but not the code, only a
       run that ends with a valid count replaces it, and a failed or aborted run
       steps the arrays back to it (doc/datasheet.rst, "On-chip code search").
     - Row logic_bench (rtl/tb/orcbiquad_ctrl_tb.sv): a search, then a pd pulse with
       the code unchanged; pd and rst_n each asserted in one case per cycle 0 to
       104 of a search; a stopped comparator and an oscillation that dies in the
       gate after a good search keep the held code; test_en dropped in the gate of
       a search. Row logic_reset holds a code through pd and clears it with rst_n.
     - met in RTL. failures = 0 over 215 searches, unknown_outputs = 0 (python3
       benches/logic.py).
   * - DR19
     - serious
     - At wake-up vbn returns within about 1 us but vbp, about 6 pF of l=8 load
       gates, takes several microseconds, so tails released with vbn run against
       loads that are still off and pull both common modes to vss, and the servo
       winds up meanwhile.
     - The units' and the cmfb amplifiers' tail lines stay at vss and the servo
       capacitor on vcm until a detector in the bias cell sees vbp settled. The
       plan's common modes coming down from vdd onto separate nodes latched
       (node 1 low, node 2 high) and then oscillated between the rails, at wake-up
       and at power-up, so the ngm cell ties the four integrating nodes together
       until about 6 us after ready (doc/power_down.rst, doc/failures.rst,
       "Common modes coming down from vdd after power-down").
     - Row wake_time at the three corners (idd bench), make wake at (4, 4) and
       (8, 8), powerup at the three corners.
     - The sequence works, and the common modes come down without latching. With
       the wake-up boost on vbp (doc/power_down.rst), ready rises 6.5 us after pd
       falls at (8, 8) at ss, against 13.2 us before. wake_time is missed (DR27).
       The powerup bench reads 31.2 (tt), 6.1 (ss) and 25.7 (ff) mV. (runs: signoff
       sim of idd and powerup at the three corners on the sources with the boost)
   * - DR20
     - serious
     - Switching the array while the oscillator runs: the load gates of four
       units at once would lift vbp by about 0.12 V and pull vbcas down by about
       0.25 V, and at ss put the input pairs into triode with the ngm on node 1.
     - The logic applies the searched code one unit per clk_ref cycle, taking
       turns between the arrays, Gm3 first. Each tune_mux bit cancels the charge
       that its unit's gate lines share with vbp, vbcas, vbn and the cmfb line on
       the turn-on edge, with gates of the unit's own device types whose channels
       move the other way, and takes it back slowly on the turn-off edge. A slowed
       enable was tried first and made tt and ff worse (doc/failures.rst, "Code
       switch while oscillating at the slow corner").
     - switch_up (six and six to eight and eight at ss_n40C_1v62) and
       switch_down (six and six to four and four at ff_125C_1v98), rows
       switch_common_mode_up and switch_common_mode_down, both run at the three
       corners. search_common_mode and search_osc_f0 of the trim bench.
     - met in the schematic with Gm3 and Gm4 extracted. Before the change
       switch_up read 647.8 mV at ss, 271.3 at tt and 292.8 at ff, and the trim
       bench 577.7 mV at ss with a test-mode frequency of 1.366 MHz after the
       switch. The slowed enable read 278.7 (ss), 891.0 (tt) and 1018.5 mV (ff).
       In the clean-clone CI run of commit 18d8853, with power-down and the
       wake-up boost, switch_up reads 76.2 mV at ss and switch_down 82.1 mV at ff,
       and the trim bench 4.3 (tt), 74.0 (ss) and 78.2 mV (ff). The test-mode
       frequency after the switch reads 1.995, 1.889 and 1.810 MHz over the
       model's ratio, the last 0.5 % inside its limit: at ff vbp and the cmfb
       lines are still coming back from the three steps down during the bench's
       window, 1 to 2.5 us after code_valid, and from about 5 us on the same run
       reads 1.95 MHz (doc/failures.rst, "Code switch while oscillating at the
       slow corner"). ac and tune read as before within 0.06 % (f0 1998266 Hz at
       tt against 1999511).
   * - M6
     - serious
     - A wake-up that restarts the cmfb integrators needs over 40 us to bring the
       common modes within 10 mV at ss_n40C_1v62.
     - Each hold node has no switch and keeps its charge against vcm in pd, the
       integrators are held until the nodes are released, and their pairs and
       mirrors are held at the rails meanwhile so that no mirror copies a leakage
       onto hold (doc/failures.rst, "Leakage copied onto the hold nodes").
     - wake_time after a 4 us pulse; the hold nodes' leakage from the operating
       point in pd (make wake, build/wake/hold_leakage).
     - The hold nodes keep their state through a short pulse, but wake_time is
       missed after it (DR27). The leakage into each hold node is 0.84 pA (tt),
       0.19 pA (ss) and 18.3 pA (ff), a drift of +3.4, +0.7 and +84 mV over 10 ms.
       A wake-up after 10 ms of pd at ff_125C_1v98 is not covered.
   * - DR27
     - serious
     - After wake falls, the cmfb integrators' mirrors recharge from the rails,
       and both common modes leave vcm by up to 27 mV.
     - none yet
     - wake_time to 86 us after pd falls
     - missed, 36.9 to 56.3 us; signoff/pending
