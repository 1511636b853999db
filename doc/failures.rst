Design failures
===============

Each note gives what failed, where, the cause, the fix and the run that shows it.

Common-mode offset of node 1
----------------------------

The cmfb amplifier left node 1 at 1.115 V against a vcm of 1.0 V at tt_027C_1v80 in
the ac bench, so the units ran with 115 mV of extra drain voltage. The diode
(w=2.7 l=4) was sized by the width ratio alone, but the controlled loads run at a
Vsd near 0.7 V against the diode's 1.2 V and carried twice the expected current,
so the error pair had to be steered hard to balance the branch. The diode was
widened and the error pair made wider and shorter (w=4 l=1) for more gain. The
offset fell to 20 mV. (run: signoff sim signoff/orcbiquad.toml ac --corner tt_027C_1v80)

Centre frequency off by 9 percent
---------------------------------

With the constant-gm bias in place, f0 read 2.19 MHz at tt_027C_1v80 in the ac bench
with 30 x 30 um capacitor halves. The unit gm on the bias lines is 8.98 uS, 7 percent
above the 8.4 uS of the first budget, and the node parasitics came out near 0.3 pF.
The halves were enlarged to 31.5 x 31.5 um, and with the later changes f0 reads
2.017 MHz.
(run: signoff sim signoff/orcbiquad.toml ac --corner tt_027C_1v80)

Common-mode latch at the slow corner
------------------------------------

At ss_n40C_1v62 a power-up transient left node 1 near 0.2 V and node 2 at the
supply, or made both common modes swing by 0.4 V at a few hundred kilohertz. The
fixed loads carry only 73 percent of the branch current there (1.09 uA against
1.49 uA), and the w=0.5 l=4 controlled loads could not supply the rest with the cmfb
line at its lowest. Once node 1 fell, Gm3's inputs cut off, node 2 rose to the rail
and Gm4 held node 1 down. Doubling the controlled loads to w=1 l=4 cured the nominal
code, but at four and eight units node 1 has twelve active units and node 2 four,
and the two common modes kept relaxing between the rails. The controlled loads are
now w=2 l=2 and the cmfb diode w=21.6 l=2, so the loop can supply about twice the
nominal controlled current, and the shorter length keeps the control line's pole
high. At four and eight units both nodes settle at 1.003 V within 12 us of a 1 us
supply ramp. The phase margins are 80 and 78 degrees at tt_027C_1v80, 80 and 75 at
ss_n40C_1v62 and 70 and 66 at ff_125C_1v98.
(run: signoff sim signoff/orcbiquad.toml cmfb --corner ff_125C_1v98)

Negative conductance starved at the slow corner
-----------------------------------------------

The oscillator did not start at ss_n40C_1v62 in the osc bench. The ngm diode took
its current through a series switch at its drain, and at 1.62 V and -40 C the diode
needs 0.95 V, which left the switch with 0.67 V of gate drive. The tail carried
1.85 uA instead of 3.6 uA and the ratio to gm2 fell to 0.76. The fix is in the next
note. (run: signoff sim benches/blocks/blocks.toml ngm_ratio --corner ss_n40C_1v62 --schematic)

Common-mode kick when test mode starts
--------------------------------------

With the ngm switches moved to the sources, two of five mismatch samples at
tt_027C_1v80 never oscillated. At osc_en the tail gate sat at the supply, so the
tail sank a burst of current from node 1, and the pair's PMOS supply and the preset
imbalance were switched onto the shared vbp line, which dipped it. Node 1's common
mode fell to 0.5 V, Gm3 cut off, node 2 went to the rail, and the two common modes
relaxed between the rails for the rest of the run. The ngm cell now keeps its own
reference diodes biased from a 1 uA ingm line (the bias block's output was cut from
4 uA to 1 uA) and switches only local gate lines. The tail is 3.3 times the
reference and the pair's PMOS supply is mirrored from the same current, so enabling
the cell moves no shared line and sinks no net current from node 1. The ratio to
gm2 is now nearly the same at the three corners.
(run: signoff sim signoff/orcbiquad.toml osc --corner tt_027C_1v80 --samples 5)

Oscillation amplitude at the fast corner
----------------------------------------

At ff_125C_1v98 the osc bench read 194 mV peak differential against a limit of
130 mV, with a tail of 1.2 times a 4 uA ingm. The ratio of the negative conductance
to gm2 rose from 1.39 at the cold corner to 1.56 at the hot one, and the amplitude
of a tanh-limited pair grows with both nkT/q and that ratio. With the ngm cell's own
references (previous note) and a tail of 3.3 times 1 uA, the ratio is 1.28 at all
three corners and the amplitude is 84 mV at ss_n40C_1v62, 102 mV at tt_027C_1v80 and
120 mV at ff_125C_1v98. Mismatch still spreads it, see signoff/pending.
(run: signoff sim signoff/orcbiquad.toml osc --corner ff_125C_1v98)

Comparator toggling without an oscillation
------------------------------------------

At ss_n40C_1v62 the osc bench first passed its start-up row while node 1 was still.
The common modes were relaxing at 660 kHz, the comparator toggled on that, and the
measurement only asked for a steady comparator period. The measurement now also
requires node 1's own zero crossings to repeat at the comparator's frequency within
5 percent. (run: signoff sim signoff/orcbiquad.toml osc --corner ss_n40C_1v62)

Phase margin read past 360 degrees
----------------------------------

The cmfb bench printed 408 degrees at ff_125C_1v98. Its continuous phase jumped by
360 degrees between two points of the sweep near the crossover. The bench now takes
the wrapped phase and reads a positive value as a lag beyond 180 degrees, since the
loop gain starts at zero phase. (run: signoff sim signoff/orcbiquad.toml cmfb --corner ff_125C_1v98)

Operating point at the slow corner
----------------------------------

At ss_n40C_1v62 ngspice's Newton iteration finds no operating point for the whole
filter, through gmin and source stepping, and falls back to its transient operating
point. The bias core alone converges with a nodeset on its gate nodes, the whole
filter does not. The transient operating point gives the same node voltages as a
20 us power-up transient (both nodes at 1.020 V against vcm 1.027 V), so the AC,
noise and stability benches at that corner rest on a settled state. Removing the
ngm cell lets Newton converge, but removing any one group of its devices does not,
so the cause is not found yet and stays on the pending list.
(run: signoff sim signoff/orcbiquad.toml ac --corner ss_n40C_1v62, whose log shows
the fallback)

Tuning step at the slow corner
------------------------------

At ss_n40C_1v62 the tune bench reads a largest step of 12.62 percent, between four
and four units (1.1706 MHz) and four and five (1.3183 MHz). The ac bench, which
reaches four and four after the nominal code, reads 1.1796 MHz there, a ratio of
0.6666 and a step of 11.76 percent. Both decks get that corner's operating point
only from ngspice's transient fallback, and the two starts settle to different
points. A 60 us fallback gave the same 1.1706 MHz. The cause is not found, and the
row stays on the pending list. (run: signoff sim signoff/orcbiquad.toml tune --corner ss_n40C_1v62)

Latch-up spacing in the drawn array
-----------------------------------

The first drawing of gm_integrator had substrate and well taps only at the bottom of
the NMOS rows and the top of the PMOS rows. Magic's full rules reported 150 LU.3 and
120 LU.2 errors, because the fixed-load strip is 35 um tall and its diffusion lay
more than 15 um from a tap. A body-tie stripe now runs along every column, and drc
is clean. (run: signoff run signoff/gm_integrator.toml)

Metal 4 over the capacitor halves
---------------------------------

A full metal-4 sheet over each MIM half put 204 fF of wiring between outp and outn
in the extraction, which counts metal 4 over metal 3 under the capacitor layer. Four
metal-4 stripes per half carry the top plate instead, and the coupling fell to about
90 fF. (run: signoff run signoff/gm_integrator.toml, figure gm_integrator.wiring_fF)

Split tail in the drawn unit
----------------------------

Drawing the unit tail as two w=1.85 fingers lowered the extracted transconductance
at four units from 40.2 to 38.75 uS at tt_027C_1v80 (-3.7 percent), because the kit
gives the narrower finger less current at the same gate voltage. The tail is drawn
as one w=3.7 finger. (run: signoff sim signoff/gm_integrator.toml gm_ratio)

Idle leg of the ngm at l=20
---------------------------

An idle leg of w=0.42 l=20 devices returned NaN from the model at ss_n40C_1v62 and
stopped the operating point with "timestep too small". The leg is built from l=8
devices, and since a stack of four still passed 24 nA at tt it became a ladder that
passes 1 to 2 nA to the pair's sources. (run: signoff sim signoff/orcbiquad.toml ac)

Ngm tail mirrored straight from vbn
-----------------------------------

Three w=1.85 l=2 copies of the vbn diode gave a ratio to gm2 of 1.40 at tt and 1.445
at ff and amplitudes of 146 and 196 mV, and a plain copy of vbn makes the ratio
rise with temperature. A tail at l=3 gave 1.187, 1.204 and 1.184 (ss, tt, ff) and
72 mV at ss. The tail is four w=2.05 l=4 fingers. Against the diode's l=2 the longer
device gains current in the cold and loses it in the heat, which gives ratios of
1.31, 1.26 and 1.18. (runs: signoff sim benches/blocks/blocks.toml ngm_ratio and
signoff sim signoff/orcbiquad.toml osc at the three corners)

Common-mode current of the ngm supply
-------------------------------------

With the pair's PMOS supply diode at w=2 l=8 the test-mode current into node 1 was
-217, -241 and -209 nA at tt, ss and ff, because the supply runs at a lower
drain voltage than the tail. A w=1.9 diode brings it to -61, -123 and +2.5 nA.
(run: signoff sim benches/blocks/blocks.toml ngm_ratio)

Shared dump of the ngm currents
-------------------------------

Steering both the tail and the supply into one normal-mode node saved about 4 uA,
but that node has no defined voltage and Newton fell back to a transient operating
point in the tune bench at tt (code 6, 7). The tail is dumped to vdd and the supply
to vss on separate paths. (run: signoff sim signoff/orcbiquad.toml tune)

Load pairs drawn as fingers
---------------------------

Drawing each load pair of the unit as an ABBA group split the w=4 l=8 fixed loads
into w=2 fingers and the w=2 l=2 controlled loads into w=1 fingers. With Gm3 and
Gm4 extracted, the ac bench at tt_027C_1v80 read f0 1.689 MHz and a common-mode
error of 111 mV, because the kit gives 2 x w=2 l=8 31 to 47 percent more current
than w=4 l=8 at the same gate voltage, and 2 x w=1 l=2 42 to 68 percent more than
w=2 l=2. The schematic now carries the same fingers as the drawing, the replica unit
in the bias cell and the vbp diode are built from the same fingers, and the vbn
share of the vbp diode was lowered from 90 to 85 percent so that the servo has
range. f0 reads 1.99 MHz and the common-mode error 0.19 mV at tt with the array
extracted. (run: signoff sim signoff/orcbiquad.toml ac at the three corners)

Half-unit replica for vbp
-------------------------

A replica of half a unit, with its controlled-load gate set by a stacked sink and
a narrow diode, left the nodes 17.7 mV (tt) and 38 mV (ff) above vcm. The
control-gate level was 45 mV off, and a w=1.85 half tail carries 1 to 13 percent less
than half of the unit's w=3.7 tail (a stack of two w=3.7 devices 5 to 9 percent
less). The replica is a whole unit with both outputs on one node, and its
controlled-load gate comes from a quarter of a balanced cmfb amplifier.
(run: signoff sim signoff/orcbiquad.toml ac)

Servo gain limit and start
--------------------------

A 150 kohm resistor from the replica node to vcm made the ac operating point fall
back to a transient at tt (31.8 to 337 mV), because vcm is a 130 kohm node. A
resistor to a local copy of vcm was dragged to 1.19 to 1.63 V at ff. A PMOS that
stole current from the vbp diode left the loop at 24 to 50 degrees. A servo
capacitor to vss latched the power-up at every corner (855 to 1028 mV), because vbp
started 6 percent high while the servo slewed, and one to vbn delayed the bias
start to 10.04 us at ss. The gain limit is a small transconductor from the replica
back onto itself, and the servo capacitor returns to vcm.
(runs: signoff sim signoff/orcbiquad.toml ac and powerup, benches/blocks/bias_check.sp)

Cmfb tail and pair fingers
--------------------------

Four w=1 fingers for the cmfb tail gave 28 percent less current at ss, and the
filter latched at power-up there (+600 and -460 mV). Splitting the cmfb input pair
into w=2 fingers latched it at 666 mV. The tail is four w=1.26 fingers and the pair
stays at w=4. (run: signoff sim signoff/orcbiquad.toml powerup --corner ss_n40C_1v62)

Bias core resting off
---------------------

At ss_n40C_1v62 Newton found no operating point for the whole filter, and the
transient fallback often ended with the bias core off (vbn near 0.08 V), also in
three of five mismatch samples of the osc bench. The start-up pull-up was gated by
vbcas, which has no defined voltage while the core is off and could sit at 0.9 to
1.6 V, so the kick never came. The pull-up is now gated by vbn, which is low
whenever the core is off, and xmsn holds the kick node low once it runs (1 nA at
ss, a few hundred nA at ff). Over five gmin settings and three codes the filter's
operating point fell back 9 times in 15 before and 0 times after. The ac, tune and
cmfb benches converge at every corner. (runs: signoff sim signoff/orcbiquad.toml ac,
tune and cmfb --corner ss_n40C_1v62)

Amplitude near the top of its window
------------------------------------

With the servoed vbp and the start-up repair in place, the osc bench read 106.9 (ss),
116.0 (tt) and 119.9 (ff) mV, and one of five mismatch samples at tt read 124.9 mV,
inside 80 to 130 mV but not 8 mV inside it. The ngm tail fingers were narrowed from
w=2.05 to w=1.99 (3 percent), which gives 97.4, 105.3 and 106.6 mV, and five
mismatch samples read 100.8 to 117.6 mV at tt, 97.4 to 107.5 mV at ss and 92.0 to
121.3 mV at ff. (runs: signoff run signoff/orcbiquad.toml, and signoff sim
signoff/orcbiquad.toml osc --samples 5 at ss_n40C_1v62 and ff_125C_1v98)

Count further below the AC centre frequency
-------------------------------------------

After the two-finger input devices and the new ngm, the test-mode count at the
nominal code read 5.4 to 8.7 percent below the AC f0 with k_osc = 1 (2.7 to 3.8
percent in the first cut), so count_error misses its 5 percent until k_osc comes
from the model. The oscillation at tt is a clean sine of 105 mV at 1.83 MHz
against an AC f0 of 1.99 MHz, and the chosen code still lands f0 at 2.068 to 2.149 MHz.
The ngm_amplitude block deck at tt_027C_1v80 (schematic array) gives 2.024, 1.957,
1.881, 1.790 and 1.679 MHz at 67, 101, 130, 160 and 194 mV, so the offset grows
faster than the square of the amplitude, and the amplitude window leaves no room to
lower it far enough. A single k_osc equal to the typical corner's ratio would leave
-1.4 to +2.0 percent over the three corners.
(runs: signoff run signoff/orcbiquad.toml, trim bench; make blocks, ngm_amplitude)

Sense bench operating point
---------------------------

After the start-up repair every bench of the whole filter converged at
ss_n40C_1v62, but the sense bench, which held the bias cell with one cmfb and two
gm2 units only, still fell back to a transient operating point there, and the bias
cell alone fell back 2 or 3 times in 5 over five gmin settings, with or without the
vbp servo. The sense bench now takes its bias lines from the whole filter at the
nominal code (xdut.vbn, xdut.vbcas, xdut.vbp and vcm), as the product does, and
converges at every corner with the same loss (2.59 percent at ss).
(run: signoff sim signoff/orcbiquad.toml sense --corner ss_n40C_1v62)

Block decks on the bias cell alone
----------------------------------

The unit_op and ngm_ratio block decks held the bias cell with one unit or one ngm
and no filter, and reached their operating points at some crossings only through
ngspice's transient fallback, as the sense bench did. The bias cell has no load in
those decks that the product has, so its Newton path there tells nothing of the
product. Both decks now take their bias lines from a whole filter at the nominal code,
and Newton converges at all four crossings with gmin stepping and no transient
operating point. The unit's gain over output conductance reads 939 at
ss_n40C_1v62 (923 before) and the ngm ratios are within 0.001 of their earlier
values. (runs: signoff sim benches/crossings.toml unit_op and ngm_ratio at each
crossing)

Controlled share of the load
----------------------------

With the loads drawn as fingers, the w=1 l=2 controlled fingers carry more current
per width than the w=10.8 cmfb diode fingers that set their gate, and the vbp servo
lowers the fixed loads to balance the replica. The controlled loads then carry 34
percent of a unit's branch current at tt_027C_1v80, 39 percent at ss_n40C_1v62 and
31 percent at ff_125C_1v98, against the fifth that the loop was sized for. The
common-mode margins were measured with this share and stay at 71.5 degrees or more
at four, six and eight units, and 55.3 degrees at the slowest crossing, so the
devices were kept and the comments give the share as measured.
(runs: operating point of the ac deck of signoff run signoff/orcbiquad.toml at the
three corners; cmfb bench; make crossings)

Amplitude at the crossings with a 1/R tail
------------------------------------------

The amplitude missed 80 to 130 mV at three crossings (71.1 mV at ff_125C_1v62,
143.1 mV at ss_027C_1v80_rclow, 78.2 mV at ff_027C_1v80_rchigh) because the ngm tail,
a copy of the constant-gm core's current, follows about 1/R^1.4 of the bias resistor
while gm2 follows 1/R^0.9. Three attempts gave the ngm a tail reference of its own, a
weak-inversion beta multiplier (n vt ln 8 over a 78 kOhm res_high_po string, started
by a trickle from vbn) mirrored from a w=1.85 l=2 diode into four long tail fingers,
whose length sets the temperature slope.

1. Tail fingers w=3.7 l=10: 102.4, 104.9 and 94.3 mV at ss_n40C_1v62, tt_027C_1v80
   and ff_125C_1v98, and 98.1, 81.2, 107.3 and 108.9 mV at the four crossings. The
   resistor corners no longer move the ratio, but the hot end sits low.
2. Fingers w=2.82 l=7: 101.5, 109.8 and 108.4 mV, and 97.9 to 116.6 mV at the
   crossings (l=6 and l=8 gave 117.6 and 100.1 mV at ff_125C_1v98).
3. Fingers w=2.78 l=7: 97.2, 104.7 and 102.0 mV, and 88.3 to 110.8 mV at the
   crossings. Five mismatch samples at ff_125C_1v98 then read 54.6 to 226.8 mV.

The third attempt shows why the repair fails. The constant-gm core's own mismatch
moves gm2 from 15.7 to 20.8 uS over five samples at ff_125C_1v98. With the tail on
the core, the ngm current moves with it and the ratio spread is 0.044 (sigma, 1.075 to
1.181). With a reference of its own the tail holds 4.76 to 4.99 uA and the ratio
spreads by 0.139 (1.078 to 1.400). A tail of its own is therefore only as good as
the core's matching. This note first held that a core matched to 2 percent would
draw over 100 uA, but that holds only when the area is bought with width at a fixed
length. Area bought with W and L together at the same W/L costs no current, and the
core matched that way (doc/mismatch.rst) carries the reference of this note (see
"Ngm tail on a reference of its own"). (runs: signoff sim signoff/orcbiquad.toml
osc, signoff sim benches/crossings.toml osc and signoff sim
benches/blocks/blocks.toml ngm_ratio --samples 5 on copies with each tail reference)

Reset test blind to an early unknown
------------------------------------

The reset test read unknown_outputs = 0 on a copy of orcbiquad_ctrl that left
preset_done out of the sequencer's clear, although preset was unknown for the first
two cycles of the first run, because it checked the outputs at four instants only.
It now checks every output bit every 50 ns from reset on, and the same copy reads
unknown_outputs = 40. (run: signoff sim signoff/orcbiquad.toml logic)

Testbench blind to a one-flop gate synchroniser
-----------------------------------------------

The logic testbench passed a one-flop gate synchroniser, because it compared count,
count_valid and osc_fail only at the end of each run, and a single flop leaves the
count unchanged while count_valid rises one cycle early. Every output is now compared
with the reference model every 250 ns, with test_en dropped at each cycle of a run,
and tests/faults/gate_single_flop_synchroniser.patch reads failures = 269.
(run: signoff sim signoff/orcbiquad.toml logic)

Flow's corner report
--------------------

The flow stopped at its final report with STA-0562, because this OpenROAD times
corners as scenes and its report_worst_slack has no -corner option. The report hook
(flow/corner_slack.tcl) reads sta::worst_slack_scene for each corner.
(run: make flow)

Unit curve by DC sweep
----------------------

The model's 161-point DC sweep of one unit took 43 s in plain ngspice, but under
sign-off's start-up file every point needed dynamic gmin stepping, and the bench
was still in the sweep after 4.4 CPU minutes at tt_027C_1v80. The curve now comes
from a 10 us transient ramp of the input, and the unit deck takes 14 s.
(run: signoff sim signoff/orcbiquad.toml model --corner tt_027C_1v80)

Cascode fault too weak for the Q row
------------------------------------

A planted fault that tied the gm_unit cascode gates to en raised a unit's output
conductance from 8.4 to 70 nS at tt_027C_1v80 and 113 nS at ff_125C_1v98, but moved
q_shift_pct only to 4.1 and 4.8 percent, because only Gm1 and Gm2 come from
cells/gm_unit.spice while Gm3 and Gm4 come from the drawn array. The planted model
fault draws the sense segments at 1.41 um width instead (q_shift_pct 8.2 to 8.3
percent at the three corners). (run: signoff sim signoff/orcbiquad.toml model on a
patched copy)

Extracted integrators in one deck
---------------------------------

Four extracted gm_integrator instances in one model deck took 78 s of subcircuit
expansion at tt_027C_1v80. One instance whose tuning pins and drives are altered
between analyses gives the same figures in about 25 s.
(run: signoff sim signoff/orcbiquad.toml model --corner tt_027C_1v80)

Bias core mismatch
------------------

Five mismatch samples of the ac bench at tt_027C_1v80 put the untrimmed f0 at 1.49
to 2.14 MHz (sigma 14 percent). The constant-gm core's two replica fingers against
eight (a ratio of four) leave 56 to 77 mV of degeneration, so a few millivolts of
threshold offset between the two sides move the core current from 1.11 to 1.60 uA
and every unit's gm with it. A core with 32 fingers on the degenerated side (a ratio
of sixteen), a degeneration string 1.8 times as long and the cascode gates 0.13 V
above ngate (0.1 V before) put 105 to 163 mV across the string at the same current
density and no added current. Five samples with the same seeds then read 1.78 to
2.10 MHz (sigma 7.3 percent), and with ngm tail fingers of w=2.02 the amplitudes
read 88.1 to 110.1, 95.7 to 118.3 and 95.9 to 121.4 mV over five samples at the
three corners. The wide side sits in weak inversion, though, and Newton lost the
operating point of the whole filter in one of the five mismatch samples at
tt_027C_1v80 (the ac and osc benches fell back to a transient operating point),
and at ss_n40C_1v62 with four and four units when the cascode gates sat 0.16 V
above ngate. A raised iteration limit (itl1=400) did not help, and that core was
not adopted. (runs: signoff sim signoff/orcbiquad.toml ac --samples 5 and osc
--samples 5 at each corner, and make test, on a copy with the wider core)

The threshold spread of the kit's nfet grows for narrow gates, and a w=0.42 l=1.25
finger reads 8.2 mV sigma in the device_mismatch deck, so the former core's two
sides differed by about 6 mV sigma, and its w=20 l=1 PMOS mirrors at a gm/Id of 17
added 3 percent of current error in each step. The core fingers are now the unit
finger scaled by five in w and l (1.04 mV), sixteen against two (a ratio of eight,
96 mV across the degeneration), the PMOS mirrors four fingers of w=20 l=4 each, and
the vbn diode two strings of four unit-tail fingers. Newton finds every operating
point with this core, because the wide side stays at a gm/Id of 21 (tt_027C_1v80),
short of weak inversion. Ten samples read 1.32, 1.52 and 1.11 percent sigma at
tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98 (doc/mismatch.rst).
(runs: signoff sim signoff/orcbiquad.toml ac --samples 10 at each corner)

Tail to diode ratio over the corners
------------------------------------

The vbn diode of two strings of four unit-tail fingers was meant to give each tail
exactly twice the copied core current at every corner. It gives 2.034, 2.139 and
2.250 times at ss_n40C_1v62, tt_027C_1v80 and ff_125C_1v98, a drift of 10.6
percent. Two fingers in series read 1.974 to 2.135, and the former w=1.85 diode
2.110 to 1.940 in the opposite direction. A single unit-tail finger at a tail's
current reads 0.923 to 0.959, and 0.9997 to 0.9998 once its drain is held at the
tail's voltage, so the drift comes from the tail's low drain voltage (0.155 to
0.252 V, near its saturation voltage) and from the stack's longer effective
channel, not from the finger itself. A diode that holds the ratio would be whole
unit-tail fingers at a tail's current with their drains held by a replica of the
input pair. One such finger needs about 1.7 uA more supply current and leaves 1.2
percent of f0 sigma, over its 1 percent budget, and two fingers need about 5 uA.
The stack was kept, because it adds no current and its share of f0 sigma is 0.37
percent. This drift, with the matched core that follows the resistor and capacitor
corners more closely, widens the spread of the nominal-code f0 over the corners
(1.574 and 2.580 MHz at ss and ff, 1.712 and 2.345 MHz before), which the tuning
still covers. (runs: signoff sim benches/blocks/blocks.toml diode_ratio --schematic at
each corner, build/blocks/diode_ratio_CORNER)

Amplitude at the fast corner with the matched core
--------------------------------------------------

With the matched core and the stacked vbn diode, the osc bench read 135.5 mV at
ff_125C_1v98, over its 130 mV limit (106.6 mV before), and 91.7 and 110.5 mV at
ss_n40C_1v62 and tt_027C_1v80. The ngm tail still hangs on vbn. Its ratio to a
unit tail stays at 1.22 (1.226 before), but both currents rose by 20 percent at
ff_125C_1v98 (ngm tail 5.99 against 5.03 uA, unit tail 4.91 against 4.10 uA),
because the stack's ratio is highest there. The weak-inversion ngm pair's gm follows
its tail current one for one and gm2 follows it less, so their ratio and the
amplitude rise. A tail reference of the ngm's own is a separate change, so the ngm
was not resized with the core, and the row stays missed at ff_125C_1v98 with the
tail on vbn.
(runs: signoff sim signoff/orcbiquad.toml osc at each corner; operating point of
the ac deck at ff_125C_1v98 before and after)

above ngate. A raised iteration limit (itl1=400) did not help. The present core was
kept, and the spread stays open in the design review (M1).
(runs: signoff sim signoff/orcbiquad.toml ac --samples 5 and osc --samples 5 at each
corner, and make test, on a copy with the wider core)

Common modes with mismatch
--------------------------

Ten mismatch samples of the ac bench at tt_027C_1v80 put the static common-mode
error at 2.27 to 14.27 mV, seven of them above 10 mV. A trace that raised the
threshold of each device by 1 mV in turn (the method of make cm-trace, run on the
cells before the fix) gave 5.2 mV of common-mode
shift per mV on the bias block's replica tail, because the replica sets vbp for
all twenty units, and 0.55 to 0.93 mV per mV on each unit tail, 1.0 on each half
of the error pair and 1.4 to 1.5 on the replica's quarter cmfb. Weighted by the
kit's threshold spread of each geometry they add to about 10 mV sigma at node 1,
of which the replica is 9.3 mV. The correction currents behind this error are
fixed by the units, and a higher loop gain would cost the margin that the
controlled share was sized for. The fix is in the next note.
(run: signoff sim signoff/orcbiquad.toml ac --corner tt_027C_1v80 --samples 10)

Integrator in the cmfb amplifier
--------------------------------

Three integrators failed before the present one. The first steered two of the four
cmfb tail fingers between the diode and the dummy, so that the vcmfb level stayed
where the bias block copies it. The error pair then ran at half its current, its
crossover fell from 1.4 to 0.8 MHz, and the margin fell to 57 and 50 degrees at
tt_027C_1v80 (80 and 75 before), because the sense string's lead sits above the
lower crossover. The second drove the error pair's reference gate from a
one-mirror integrator, which kept the margins at 63.5 degrees or more and the
common modes at 0.4 to 5.7 mV over ten samples. With the matched bias and the ngm
reference in place, though, the powerup bench read 899 mV at tt_027C_1v80 and 926
and 960 mV at the two passive crossings. The common modes latch for a few
microseconds as the bias starts (node 1 low, node 2 high), and the fast loops
resolve it by 8 us with the reference on vcm. A one-mirror output cannot fall below
the pair's tail node, so the integrator of the node latched high held the reference
above vcm, and the two loops relaxed between the rails for the rest of the run. The
third steered one extra tail finger through a narrow trim pair, its authority
bounded at about 26 mV, with the diodes widened by half a finger. It still latched
at 896 mV (tt) and 1040 mV (ff), because the trim pair's balanced share kept 0.49 uA
in the diode of the node latched high, so vcmfb could not rise far enough to turn
its controlled loads off (0.80 V against 1.03 V without it).

The integrator now drives the reference gate through three mirrors, so its output
swings to either rail, and it slews at about 9 mV/us (22 nA into 2.5 pF), so hold
stays near vcm through the latch and the fast loops recover as they did without
it. The powerup bench reads 16.2 (tt), 26.2 (ss) and 0.7 (ff) mV, and 8.4 and 19.9 mV
at the passive crossings, the rest being the integrator's own settling after the
latch. (runs: signoff sim signoff/orcbiquad.toml powerup and cmfb at the three
corners, signoff sim benches/crossings.toml powerup at ss_027C_1v80_rclow and
ff_027C_1v80_rchigh, on each version)

Ngm tail on a reference of its own
----------------------------------

The ngm tail takes its current from a weak-inversion beta multiplier inside the ngm
cell (two w=20 l=2.5 fingers against sixteen, a res_high_po_0p69 string of four
l=40.2 segments), copied by PMOS rows of w=8 l=16 into a diode of six rows of six
w=1.85 l=2 fingers, and from there into the tail columns. The current is n vt ln 8
over the string, so the weak-inversion pair's gm follows 1/R as gm2 does. A kick
gated by the tail diode pulls the PMOS line down while the reference is off.

The first cut, with the diode as eight rows of two and the tail as eight columns of
four w=1.99 l=4 fingers, held the ratio to gm2 at 1.364 and 1.363 at both resistor
crossings against 1.350 at tt_027C_1v80, but the ratio rose with temperature (1.283
at ss_n40C_1v62, 1.383 at ff_125C_1v98), where the amplitude window needs it to
fall. The diode in moderate inversion against l=4 tail fingers gives too little
slope. A diode in weaker inversion (six rows of six) against tail columns of two
l=8 fingers gave 1.327, 1.308 and 1.240. In a scratch deck of the reference and
its mirror alone (not kept), a diode of w=3.7 l=4 fingers lost most of that slope,
which comes from the l=2 fingers, so the matching area is bought with more fingers
of the same size. With the string
trimmed, the osc bench read 101.0, 116.5 and 125.9 mV at the three corners, and
109.8, 112.0 and 131.2 mV at ff_125C_1v62 and the low and high passives. At the same
ratio the fast corners oscillate higher than the slow ones.

The matched bias core then moved gm2 by -8 percent at ss_n40C_1v62 and +10 percent at
ff_125C_1v98 (16.31 and 21.38 uS against 17.74 and 19.44 uS), because its vbn stack
gives the unit tails about 5 percent more current at ff and less at ss, and the
ratio read 1.419 (ss), 1.257 (tt) and 1.072 (ff). The tail is now forty columns of
two w=1.05 l=6 fingers, narrower than the diode's, which raise the mirror ratio at
the fast corner and lower it at the slow one, as gm2 moves.
(runs: signoff sim benches/blocks/blocks.toml ngm_ratio --schematic at the three
corners and signoff sim benches/crossings.toml ngm_ratio at the four crossings, for
each version; signoff sim signoff/orcbiquad.toml osc and signoff sim
benches/crossings.toml osc)

With that tail the osc bench reads the figures below (schematic ngm and bias, Gm3
and Gm4 extracted), and the supply current at tt_027C_1v80 with test mode off is
82.4 uA (idd bench). The ratio at ff_125C_1v62 stays under the 1.13 of
crossing_ngm_ratio, because gm2 there follows the supply and the resistor corner
less than the reference does, while the amplitude holds its window.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Amplitude
     - Start-up
   * - ss_n40C_1v62
     - 1.299
     - 106.5 mV
     - 8.75 us
   * - tt_027C_1v80
     - 1.254
     - 113.7 mV
     - 9.15 us
   * - ff_125C_1v98
     - 1.169
     - 112.8 mV
     - 4.04 us
   * - ff_125C_1v62
     - 1.108
     - 89.0 mV
     - 4.12 us
   * - ss_027C_1v80_rclow
     - 1.281
     - 114.6 mV
     - 6.07 us
   * - ff_027C_1v80_rchigh
     - 1.255
     - 120.9 mV
     - 12.24 us

Five mismatch samples of the ngm_ratio deck spread the tail current by 1.6 percent
sigma at tt_027C_1v80 and 1.2 percent at ff_125C_1v98, the reference current by 0.7
and 0.5 percent, gm2 by 1.9 and 1.5 percent, and the ratio by 2.8 and 2.1 percent
(1.197 to 1.280 and 1.129 to 1.187). The narrow tail fingers put the mirror above
its 1 percent share. The osc bench with mismatch on the matched core was not run.

The reference settles within about 2 percent of its current 7.4 to 8.6 us after a
1 us supply ramp (powerup bench, rows ngm_reference_startup and
crossing_ngm_startup at the three corners and the crossings), near its 10 us
limit. The cause of the slow final settling was not traced.
(runs: signoff sim signoff/orcbiquad.toml powerup and signoff sim
benches/crossings.toml powerup at each corner and crossing)
(runs: signoff sim benches/blocks/blocks.toml ngm_ratio --samples 5 --schematic at
tt_027C_1v80 and ff_125C_1v98; signoff sim signoff/orcbiquad.toml idd --corner
tt_027C_1v80)


Benches left behind by the ngm reference
----------------------------------------

After the ngm tail moved to its own reference, the model's loads deck still read
the tail current from the four removed fingers on vbn, and the model bench stopped
with "no such device" at tt_027C_1v80. It now reads the current of the steering
switch xton. The powerup deck measured the reference node xngm.tg but did not save
it, so ngm_start_us was void at every corner. The node is in its save list.
(runs: make oscillator-table; signoff sim signoff/orcbiquad.toml powerup)

Idd bench through the power-up latch
------------------------------------

With the matched core, the ngm reference and the cmfb integrator, the idd bench's
60 us power-up transient took 567 s at tt_027C_1v80 in the clean-clone run and up to
about 7 minutes a mismatch sample, because the common modes' recovery from the
power-up latch needs fine steps. The bench now starts from the operating point,
since the start-up is the powerup bench's row, and reads 82.43 uA at tt in 48 s of
CPU, the same current as the power-up run. (run: signoff sim
signoff/orcbiquad.toml idd --corner tt_027C_1v80)

Count error over mismatch at the slow corner
--------------------------------------------

make trim-mismatch read a count error of 5.59 percent against the 5 percent of
count_error in one of five samples at ss_n40C_1v62. Over the same samples the
oscillation amplitude spreads from 91.8 to 117.4 mV, and the count error rises with
it in the same order, because the oscillation's compression below the AC f0 grows
with the amplitude while k_osc is one number from the typical corner. It is not
fixed and stands in signoff/pending. (runs: make trim-mismatch, make osc-mismatch)

Model read at 2 MHz for a loop at 1.47 MHz
------------------------------------------

At ff_027C_1v80_rchigh the test-mode model read f_osc/f0 at 0.8984 against the
transistors' 0.8940, 0.49 percent off against the model's 0.3 percent, with an
amplitude of 117.7 mV against 120.9 mV. Every block was read at 2 MHz, but the loop
runs at 1.47 MHz there, where the sense network's conductance is 174 nS against
223 nS at 2 MHz, so the model overstated the loss and understated the amplitude and
its compression. The block decks now sweep 0.8 to 4 MHz and the model reads each
block at the loop's own frequency, and it reads 0.8948 (0.08 percent) with 120.1 mV.
(run: make model-corners)

Ngm ratio following the supply
------------------------------

The ngm ratio read 1.2338 at 1.62 V and 1.2726 at 1.98 V at tt (3.1 percent), and
1.108 against 1.136 at ff and 125 C with typical passives. The reference's xbb had
its drain at vdd less the PMOS diode voltage, so its drain-source voltage went from
0.29 to 0.65 V over the supply at tt, and its DIBL at l=2.5 moved the reference from
0.853 to 0.881 uA. Both reference branches now have NMOS cascodes from one
self-biased node, and the PMOS mirror is lvt for the headroom. The ratio reads
1.2251 and 1.2282 at tt and 1.1444 and 1.1467 at ff and 125 C over the supply.
(run: signoff sim benches/blocks/blocks.toml ngm_ratio --schematic at those supplies)

Cascode that starved the ngm reference
--------------------------------------

A first lvt cascode with its gate on the reference's diode node left xbb with 28 mV
across it at ss_n40C_1v62, and the reference fell from 0.609 to 0.517 uA and still
moved 3 percent over the supply. The cascodes now take their gate from a node of
their own that a diode-connected cascode on xba sets, which holds xbb's drain at
xba's level (0.5525 V against 0.5554 V at ss). (run: signoff sim
benches/blocks/blocks.toml ngm_ratio --corner ss_n40C_1v62 --schematic)

Ngm reference start-up with a larger mirror
-------------------------------------------

With the ngm's PMOS mirror doubled to 1024 um2 a branch for matching, the reference
settled 11.3 us after a 1 us supply ramp at tt, against the 10 us of
ngm_reference_startup, because about 3000 um2 of gate on the mirror line against
about 9 uS gave a time constant near 2.5 us. The mirror is back at 512 um2 a branch,
and the powerup bench reads 5.91, 5.22 and 6.41 us at tt, ss and ff. (run: signoff
sim signoff/orcbiquad.toml powerup)

Operating point of the tune bench at a crossing
-----------------------------------------------

At the crossing ss_n40C_1v62 with nominal passives, the tune bench reached code
(8, 6) from (8, 5), and dynamic gmin, true gmin and source stepping all failed.
ngspice's transient operating point then left node 1 at 1.540 V and node 2 at
0.157 V with the sense midpoints at 1.110 and 0.766 V, a state that had not
settled, and f0_8_6_hz read 0. Each cmfb integrator's hold node had no DC path but
the output of its mirror stacks, about 2.1 Gohm at 8 nA, which with the pair's
0.253 uS put a DC gain of about 540 inside each common-mode loop. A 100 Mohm or
1 Gohm resistor from hold to vcm in scratch decks let dynamic gmin stepping find
the code, and 10 Gohm did not. Each cmfb now holds a gain limit, a copy of the
integrator's tail and pair from hold back onto hold whose drain currents are
mirrored down twenty to one (0.40 nA of 8.0 nA), for a DC gain of about 21, which
still divides the common-mode error that the integrator removes. Every code is
found by dynamic gmin stepping at the four crossings and the three corners.
(runs: signoff sim benches/crossings.toml tune at each crossing; signoff sim
signoff/orcbiquad.toml tune at each corner)

Gain limit through long stacks
------------------------------

The first gain limit mirrored its currents through eight w=0.42 l=4 PMOS in series
against four in parallel, a ratio of 22. It held every tune code, but the powerup
bench at ff_125C_1v98 ran about 24 minutes against about 3 minutes before, because
the seven inner nodes of each stack carry a fraction of a nanoamp. Two w=0.42 l=8 in
series against two w=0.84 l=4 ran fast but gave a ratio of only 2.6, because the
narrow fingers carry more current for their W/L. The mirror is now twenty w=0.42
l=8 fingers against one of the same size, a ratio of 20.0, and the powerup bench
at ff takes about as long as before. (run: signoff sim signoff/orcbiquad.toml
powerup --corner ff_125C_1v98)

Doubled ngm tail diode
----------------------

To cut the tail mirror's share of the ngm ratio's spread, the tail diode was doubled
at the same current density (twelve columns of the tail finger and four of l=2
fingers) and fed by a second copy of the reference. The nominal ratio and amplitude
did not move, and the tail against its reference spread by 0.63 instead of 0.76
percent at tt_027C_1v80, but the ratio itself only by 1.74 instead of 1.82 percent,
because gm2's two units carry 1.64 percent of it. The reference's PMOS line then
drove 2048 instead of 1536 um2 of gate, and the reference settled 1.3 to 2.0 us
later, in 9.02 us at the crossing ff_125C_1v62 against its 10 us row. The change
was not kept. Its trim samples are not comparable with the design's, because
mismatch is drawn device by device in netlist order, so the added fingers changed
the draws of every later ngm and comparator device.
(runs: signoff sim benches/blocks/blocks.toml ngm_ratio --corner tt_027C_1v80
--samples 40 --schematic; signoff sim signoff/orcbiquad.toml powerup and signoff sim
benches/crossings.toml powerup at each corner and crossing; signoff sim
benches/trim_mismatch.toml trim --corner ss_n40C_1v62 --samples 5)

Nodesets in a deck with blocks of its own
-----------------------------------------

The nodesets of benches/harness/nodesets.spice first went into every deck that
holds the filter, the model bench's loads and ngm decks included. Those two decks
also hold blocks of their own (the ngm and comparator copies, a cmfb sense string)
with no nodesets, and still went through gmin stepping at every corner. In the
clean-clone run of commit b14a26d, the planted fault on the sense segments reran the
model bench, and at ss_n40C_1v62 the loads deck's operating point failed dynamic and
true gmin stepping and source stepping, and was found only by the transient
fallback, so the bench exited with an error and the fault was not judged caught.
Why the stepping failed from the nodesets was not traced. The same deck without
the nodesets, with KLU or the default solver, finds the operating point by dynamic
gmin stepping. The loads and ngm decks now use no nodesets. (runs: bash .ci/run on a clean clone of b14a26d; the fault run's loads
deck with ngspice alone, with and without the nodesets)

Search logic on the old die
---------------------------

With the code search added, orcbiquad_ctrl grew from 39 to 74 flip-flops, and the
stock flow stopped in global placement with a utilization of 117.9 percent, because
the 3960 um2 of cells no longer fit the fixed 60 by 60 um core. The die is now 120
by 120 um with a 100 by 100 um core, 46 percent filled by 4527 um2 of cells.
(runs: python3 flow/run.py before and after the change)

Tuning mux glitch on select falling
-----------------------------------

The first tune_mux was an AND-OR-invert of sel with the searched level and of its
inverse selb with the pin, into an inverter. When sel fell, the searched term turned
off an inverter delay before the pin term turned on, so a bit whose pin and searched
level were both high fell to vss for a moment. The logic lowers search_sel with
both the pins and the searched code at nominal (0011), so the four units on at
nominal in Gm3 and Gm4 would have been switched off and on together, the event that
DR20 forbids. In the tune_mux block deck such an output fell from vdd to -8.0 mV
(tt), 1.558 V (ss) and 19.2 mV (ff). Each bit now has the consensus term pin and
search as a third pair, which holds the output while sel and selb cross, and the
glitch reads 0.7 to 0.9 mV at the three corners. The same deck read 1.72 uA of
leakage at ff_125C_1v98 for the first cut and 0.89 uA with the third pair at
l=0.15, so every device is now l=0.5, which gives 1.4 nA at the cost of 3.2 ns of
delay at ss. (run: signoff sim benches/blocks/blocks.toml
tune_mux --corner CORNER --samples 0 --schematic at the three corners)

Code switch while oscillating at the slow corner
------------------------------------------------

The switch_up deck steps the oscillating filter from six and six to eight and eight
units at ss_n40C_1v62, one unit per clk_ref cycle from 20 us, Gm3 first. The first
unit alone lifted vbp from 0.329 to 0.368 V and pulled vbcas down by 53 mV within
30 ns, and within 0.35 us node 2's common mode fell by 259 mV and node 1's rose by
181 mV. The common modes then swung in opposite directions at each later step, up
to 648 mV from vcm, and 3 us after the last step the oscillation had grown to 270
mV peak at 0.93 MHz. In a copy of the deck run to 44 us, both common modes were back
within 13 mV of vcm 7 us after the last step, and the oscillation settled at 97 mV
and 1.92 MHz (2.08 MHz over the model's ratio at eight and eight) about 10 us after
it. An enabled unit connects its own gate lines, held at vdd (loads) and vss
(cascode) while it is off, to the shared vbp, vbcas and cmfb lines, and the charge
they share moves the bias of every unit in both arrays at once. One unit per cycle
(DR20) spreads the four units in time but does not bound the step that one unit
makes. The trim bench at ss_n40C_1v62, where the logic moves from (6, 6) to (8, 7),
read 577.7 mV and a test-mode frequency over the model's ratio of 1.366 MHz 1 to 3
us after code_valid. The switch_up deck read 271.3 mV at tt_027C_1v80 and 292.8 mV
at ff_125C_1v98, with vbp lifted by 49 and 46 mV, so a step up misses at every
corner. A step down takes little charge from the lines, because a unit that turns off
only opens its switches and pulls its own gate lines to the rails. The switch_down
deck read 58.6 mV at ff_125C_1v98 and 27.5 mV at ss_n40C_1v62, with vbp moved by
7.1 and 5.2 mV. In a scratch copy of the top level with ideal 200 pF capacitors
on vbp and vbcas, switch_up at ss_n40C_1v62 moved vbp by 5 mV and read 111.2 mV, so
the two bias lines carry most of the excursion. With 200 pF on vbn as well it read
154.0 mV, and vcmfb2 rose by 64 mV as the first Gm3 unit turned on, so the
controlled-load gates carry the rest through the cmfb line of the switching array.
The other node moves the opposite way because the array on it takes its inputs from
the disturbed node, and its tails have little headroom at ss. (runs: signoff sim
signoff/orcbiquad.toml switch_up and switch_down at each corner, trim --corner
ss_n40C_1v62, and the ideal capacitors in a scratch copy of the top level that also
saved the lines)

Two changes to tune_mux were tried, both in the schematic with Gm3 and Gm4
extracted.

The first slowed the rising edge of every output with a pull-up starved from vbp
(w=0.42 l=8, about 0.13 uA) into a 50 fF MIM capacitor, so that an enable rose over
about 0.6 us (commit 30c1bbc). switch_up read 278.7 mV at ss_n40C_1v62, 891.0 mV at
tt_027C_1v80 and 1018.5 mV at ff_125C_1v98, and at tt and ff the oscillation had
nearly stopped 2 us after the last step (15 and 6 mV peak). A slow enable does not
slow the charge, because a pass switch hands its gate line's charge over as soon as
it conducts. At tt and ff the on and off switches of a gate line also conduct
together over several hundred millivolts of the ramp, which pulls vbp and the cmfb
line toward vdd for a large part of the cycle. switch_down and the trim bench were
not run on it. (runs: build/runs/a1_up_ss and a1_up_ttff)

The second cancels the charge instead. Each bit carries gates of the unit's own
device types on the lines it disturbs, and their channels are driven the other way
on the turn-on edge. Fixed-load fingers on vbp and controlled-load fingers on the
array's cmfb line have their channels on a node that falls as the enable rises, and
cascode and tail fingers on vbcas and vbn on a node that rises with it. The unit's
loads are saturated and the cancelling gates are not, so fewer fingers are needed
than the unit has. With three fixed-load fingers and one cascode finger (commit
1caa6dc), switch_up read 62.4 (ss), 78.8 (tt) and 121.2 mV (ff), and at ff vbp
settled 12 mV low after each step. With two of each (commit 86e298f) it read 45.6,
48.1 and 77.3 mV, but switch_down rose to 111.7 mV at ss and 143.8 mV at ff. A unit
that turns off gives no charge back to the lines, since its gates are cut off before
they are pulled to the rails, whereas the cancelling gates took theirs back in one
step. Their drivers are now starved on the turn-off edge, from vbp and vbn at about
0.3 and 0.1 uA (commit 582cfc0), so that this charge enters the lines over about a
microsecond and the common-mode loops follow it. The turn-on edge stays fast, in
step with the unit's own switches. (runs: build/runs/a2_up_ss, a2_up_ttff,
a2b_up_ff and a2b_down, and the second sizing at ss and tt in the scratch copy
that saved the lines)

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Excursion (mV), commit 582cfc0
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - switch_up, (6, 6) to (8, 8)
     - 58.6
     - 43.0
     - 68.4
   * - switch_down, (6, 6) to (4, 4)
     - 72.7
     - 66.3
     - 84.0

The trim bench reads 45.2 mV at ss_n40C_1v62, where the logic moves from (6, 6) to
(8, 7), and 82.8 mV at ff_125C_1v98, where it moves to (5, 4). The test-mode
frequency over the model's ratio 1 to 3 us after code_valid reads 1.906 and 1.821
MHz against 1.8 to 2.2 MHz. The ff figure was 1.965 MHz before the change, and the
slow return of the cancelled charge after three units turn off is the likely cause
of the drop. At tt_027C_1v80 the code stays at (6, 6) and the bench reads 4.1 mV and
1.995 MHz.

vbp and vbcas still move by up to 36 mV. On a step up this lasts a few nanoseconds,
because the cancelling gates act a little ahead of the unit's switches, and on a step
down it is the slow return. The cancellation tracks the corners only as far as the
saturation of the unit's loads does, and the largest figure, switch_down at ff,
keeps 16 mV of margin. The cancelling gates load the cmfb lines, so the cmfb bench
now carries tune_mux as the top level does, and its worst margins read 67.0 (node 1)
and 65.0 deg (node 2) at ff_125C_1v98, against 70.1 and 65.4 deg without it. ac and
tune read as before, f0 1999508 Hz at tt against 1999511. A change of gm_unit was
not needed to meet the rows. (runs: signoff sim signoff/orcbiquad.toml switch_up
and switch_down at each corner, build/runs/a2c_up, a2c_down and a2c_tt, trim at
each corner, build/runs/a2c_trim_ss, a2c_trim_tt and a2c_trim_ff, and cmfb, ac and
tune at each corner, build/runs/a2c_cmfb_mux, a2c_ac and a2c_tune)

The slow return has a cost after a step down. In switch_down at ff_125C_1v98 it
holds vbp up to 23 mV high for about 2 us, and the line then swings 20 mV low for
several microseconds after the last step, most likely as the vbp servo unwinds. The
deck's largest excursion (84.0 mV, about 1.5 us after the last step) falls there.
The oscillation period taken from 23.5 us reads 1.478 MHz against 1.631 MHz before
the change, at 133 against 110 mV of amplitude, and the trim bench's 1.821 MHz at ff
most likely has the same cause. A unit whose own turn-off returns its charge to the
lines would let the cancelling gates follow both edges at full speed with no starved
driver. Load gates that stay on vbp while the unit is off, with the loads switched
at their sources, would do that, at the cost of a change to gm_unit and its layout.
A stiffer vbp from the bias block would shorten the disturbance as well. (runs:
base_down_ff and a2c_down_ff, copies of the switch_down deck at commits bcfb026 and
836b6fe that saved the lines)

In the trim bench's run at ff_125C_1v98, run on to 16 us after code_valid with the
lines saved, vbp reads 14 to 19 mV high over the three steps down and 11 to 17 mV
low from 1 to 4 us after code_valid, the cmfb lines move the other way by up to 23
mV, and the amplitude rises from 117.6 to 129.8 mV before it settles at 111.4 mV.
The test-mode frequency over three periods reads 1.684 MHz from 1.0 us after
code_valid (the bench's window), 1.766 from 2.8 us, 1.807 from 4.5 us and 1.814 to
1.820 MHz from 6.2 to 12.8 us: settled, it is 1.95 MHz over the model's ratio at
(5, 4), against the bench's 1.810 MHz and the AC f0 of 1.912 MHz at that code. The
bench's window is kept, so search_osc_f0 at ff_125C_1v98 holds 0.5 percent of
margin. (run: the trim bench's count deck at ff_125C_1v98 with the end moved from 4
to 16 us after code_valid and the frequency read in successive windows)

Common modes coming down from vdd after power-down
--------------------------------------------------

The first wake-up held the units' and the cmfb amplifiers' tails at vss until vbp
had settled, as planned, and then released them at once with the controlled-load
lines at vdd. Both common modes came down from vdd within 0.2 us, node 1 went on to
0.1 V, and from 19 us to the end of the 36 us run at tt_027C_1v80 the two common
modes swung between about 0.15 and 1.75 V in antiphase with a period near 2 us. Node
1 below the input range of Gm3 starves its tails, so node 2 rises, and node 2 high
keeps Gm4 sinking from node 1, so the two nodes latch. The cmfb amplifiers cannot
break the latch in time, because the sense string lags a fast common-mode move by
about a microsecond (node 1 at 0.2 V while the string's centre read 1.16 V), and
a node at vdd drives its controlled loads off before it comes down. Three changes
to the order did not help. Controlled-load lines held at the replica's balanced
level left the common modes between 0.76 and 1.5 V for 4 us, since with balanced
loads only the output conductance sets them, and the handover to the cmfb
amplifiers latched. Tails charged through long devices in about a microsecond and a
cmfb handover 2 to 5 us later latched too, because once the tails outrun the fixed
loads the common mode falls faster than the string follows. With the preset lines
in place, the powerup bench itself ended in the same oscillation (900.8 mV at 30 to
40 us, 14.9 mV before), so the oscillation is a stable state of the filter, and the
operating point is reached only if node 1 stays within the input range of Gm3.
The ngm cell now ties the four integrating nodes together while wake is high, so
that the two common modes are one node whose loop has no latch: a low node starves
every input pair on it at once and is pulled back up. The tails and the cmfb
amplifiers start at ready, the integrators and the separate nodes about 6 us later.
(runs: signoff sim signoff/orcbiquad.toml idd and powerup --corner tt_027C_1v80 on
each version, build/runs/idd_try1 to idd_try10 and pu_try)

Charge of the tail lines on vbn
-------------------------------

Each gated line takes its charge from the vbn diode when it is released. The
units' tail line, about 1 pF, pulled vbn from 0.674 to 0.37 V, and the integrators'
tail line (32 gates of w=0.42 l=4, about 0.45 pF), released after the common modes
had settled, pulled it to 0.62 V and lifted both common modes by 700 mV into the
latch above. The units' and cmfb amplifiers' lines are released at ready, while the
four nodes are still tied, and the integrators are held by switches between their
tails and their pairs, so their tail line keeps its gate load and vbn does not move
when they start. (runs: signoff sim signoff/orcbiquad.toml idd --corner
tt_027C_1v80, build/runs/idd_try9 and idd_try10)

Leakage copied onto the hold nodes
----------------------------------

With the integrators held by the switches alone, the operating point in pd at
ff_125C_1v98 drew 17.2 pA from each hold node. A node at vdd in pd turns the
integrator's sensing device fully on, and the open switch's leakage through it was
copied by the mirrors onto hold. Pulling the pairs' sources to vdd turned this into
44 pA into hold, because the reference device's drain junction was then copied by
the PMOS mirror. The pairs' sources and the mirrors' gates are now held at the rails
while wake is high, and hold sees only its own drain junctions, 18.3 pA at
ff_125C_1v98 and 0.84 pA at tt_027C_1v80 (with gmin at 1e-15 S, which would
otherwise add about 2 pA a drain). (run: make wake, build/wake/hold_leakage)

Supply current ringing in the solver
------------------------------------

After the wake-up, i(vsupply) alternated between 79 and 86 uA from one 20 ns step
to the next while its average held at 82.6 uA. The trapezoidal rule rings on the
supply branch once the circuit leaves its operating point, and the 1 percent window
of wake_time read it as unsettled. The idd bench reads the supply current through a
0.1 us meter in the bench. (run: signoff sim signoff/orcbiquad.toml idd --corner
tt_027C_1v80, build/runs/idd_try8)

Wake-up time blind to the tied nodes
------------------------------------

The planted fault tests/faults/wake_delay_capacitor_oversized.patch keeps wake high
for hundreds of microseconds, so the four integrating nodes stay tied and the
integrators held to the end of the idd run. wake_time still read 9.29 (tt), 15.76
(ss) and 7.42 (ff) us, shorter than the design's, because the tied nodes hold both
common modes at vcm, the supply current is the same, and the differential output,
tied at zero, equals an offset that is near zero without mismatch. The bench now
also waits for wake to fall, and the same patch reads no wake-up at all.
(runs: signoff sim signoff/orcbiquad.toml idd at the three corners on a copy of
the worktree with the patch applied, before and after the change)

Nodesets naming a node that is gone
-----------------------------------

The nodesets were regenerated with the first tune_mux, whose bits had a node mid,
and the cell was then redrawn without it. Every deck that includes the nodesets
stopped with a .nodeset syntax error at that node, so the whole sign-off run gave
no value for every row but the bias, cmfb and powerup benches. A nodeset on a node
that no longer exists is an error in ngspice, not a slower start. The nodesets are
now regenerated after every cell change before a run, and tune_mux's nodes are
left out of them, since its outputs sit at a rail and its nodes change with the
cell. (run: signoff run signoff/orcbiquad.toml on the merge of power-down, the
search and the code-switch fix)

Node ties that stalled Newton
-----------------------------

The wake-up ties the four integrating nodes together through transmission gates in
the ngm cell, drawn first at w=1 l=0.15. In the first sign-off run with power-down,
the search and tune_mux together, the operating point at four and four units at
ss_n40C_1v62 failed Newton, both gmin steppings and source stepping, and the
transient fallback left the filter still in its wake-up: the ac bench read a
common-mode error of 79.3 mV at four and four units, one mismatch sample at tt read
126.4 mV, and the tune bench read f0 at every code with four units in Gm4 about 8
percent low (0.969 against 1.051 MHz at four and four) while its rows still passed.
With the six ties taken out, or at l=0.5, the same operating point converged by
dynamic gmin stepping, and with the first tune_mux in place of the present one it
failed as before, so the ties' off state was the cause; why Newton stalls on it was
not traced. They
are now w=3 l=0.5, which keeps their on resistance. The cause was found later, and
was not the ties: the nodesets held the units lines at the nominal code's levels
(below, "Unit lines in the nodesets"). With those lines left out, the ac deck with
the ties at w=1 l=0.15 converges by Newton at ss_n40C_1v62 and tt_027C_1v80 and in
ten mismatch samples at each, and the ties stay at w=3 l=0.5. At w=1 l=0.5, wake_time at
ss_n40C_1v62 rose from 16.2 to 19.9 us, and at w=3 it reads 18.6 us. The later
operating points of the ac and tune benches (after a change of code) still need
dynamic gmin stepping where Newton alone converged before power-down, which makes
both benches slower. At tt_027C_1v80 the ac deck still needed gmin stepping at
those points with the first tune_mux, with no tune_mux, and with the bias, the cmfb
or the ngm cell swapped for its version before power-down, one at a time, so the
cause was not found. (runs: signoff run signoff/orcbiquad.toml on the merged sources, then the ac
and tune decks at ss_n40C_1v62 and tt_027C_1v80 with one change each)

Planted wake-up fault with no figure
------------------------------------

Under the planted fault with the oversized wake delay, the idd bench ended before
the filter was awake and printed an error in place of wake_time, so the sign-off run
judged the row as giving no value, and the fault as not caught. A run that ends
before the filter is awake now prints the time from pd falling to the end of the
run, a lower bound, so the row fails on a figure. (run: signoff run
signoff/orcbiquad.toml, faults)


Unit lines in the nodesets
--------------------------

After power-down and tune_mux went in, every operating point of the ac and tune
benches after a change of code needed dynamic gmin stepping (about 8 s each at
tt_027C_1v80), the repeat of the same code too, and seven of nine mismatch samples
at ss_n40C_1v62 fell back to the transient operating point. ngspice starts every
operating point from its junction start and the nodesets, not from the previous
solution, and the nodesets held the units lines at the nominal code's levels. Before
tune_mux those lines were the tuning pins, which a source drives and the nodeset
generator leaves out; behind tune_mux they became inner nets of the top cell and
were written in. With an analysis at four and four units first, the first
operating point needed gmin stepping too. benches/nodesets.py now leaves the eight
units lines out, and every operating point of the ac deck converges by Newton at the
three corners and in ten mismatch samples at ss_n40C_1v62: the ac run at
tt_027C_1v80 takes 13 s against 33 s, and the tune run 68 s against about 380 s.
(runs: the ac deck at tt_027C_1v80 with and without the eight lines, first at six
and six and then at four and four units; signoff sim of ac and tune at the three
corners and of ac in ten samples at ss_n40C_1v62)

Wake-up at eight units at the slow corner
-----------------------------------------

make wake read 20.75 us at eight and eight units at ss_n40C_1v62, against the 20 us
of wake_time. With the ready node and the bias lines saved, ready rose 13.2 us after
pd fell: the core's pmos gate line took about 4 us to come down, and vbp then about
9 us, since the line carries the fixed-load gates of every unit and only the vbp
diode's own current moves it; at eight units it carries more gates than at six. The
wake delay after ready added 6.8 us. The bias cell now adds three more copies of the
vbp diode and of its fixed share until ready, so the line heads for the same level
at four times the current, and ready rises at 6.5 us; the wake-up read 14.08 us
there and 9.53 to 14.08 us over the three corners and codes, judged only to 22 us
after pd fell (below, "Wake-up judged before the common modes settled"). In normal
operation the boost's switches are open. (runs: the idd bench at (8, 8) at ss_n40C_1v62 with
the ready node saved, make wake before and after)

Wake-up judged before the common modes settled
----------------------------------------------

The idd bench ended 22 us after pd fell and read wake_time 11.13 (tt), 13.49 (ss)
and 9.70 (ff) us, met. The windows held to that end, but not for good: after wake
falls, the cmfb integrators' mirror gates, held at the rails while wake is high,
recharge on the integrator's tail current of about 11 nA a side, and nd, fed only
through the pb copy, comes up last. Until it does, the PMOS copy into hold is not
balanced, hold rises by 26.5 mV against vcm at tt and both common modes follow it,
after the bench had ended. The bench now judges the windows to 86 us after pd
falls, and the row reads 37.02 (tt), 56.32 (ss) and 36.90 (ff) us, missed; it
stays in signoff/pending until the wake-up is repaired. (runs: signoff sim
signoff/orcbiquad.toml idd at the three corners on commit cbd5294, and its decks at
tt_027C_1v80 and ss_n40C_1v62 rerun with hold, pa, pb and nd saved)
