orcbiquad
=========

orcbiquad is a fully differential Gm-C bandpass biquad for the receive channel of an
ultrasonic flow meter, built from the SKY130 1.8 V devices, res_high_po resistors and
cap_mim_m3_1 capacitors. It is centred at 2.0 MHz with a Q of 3 and unity peak gain.
Two integrators of eight unit transconductors each set the centre frequency, and four
units of each follow static thermometer pins, so the centre frequency can be moved
from 0.67 to 1.33 times its nominal value in steps of 12 percent at most. A test mode
turns the filter into an oscillator near its centre frequency, and on-chip logic
counts the oscillation against a 1 MHz reference clock. A production tester reads
the count and chooses the tuning code from it, with no AC sweep.

.. include:: datasheet_tables.rst
   :start-after: .. begin run
   :end-before: .. end run

The netlist column of each table says which netlist a figure was simulated on. "Gm3
and Gm4 extracted" means that both integrator arrays are the drawn gm_integrator,
extracted by Magic with wiring capacitance, and every other block is its schematic
with estimated wire loads. "Schematic" marks a bench that measures no integrator
array. The bias bench holds the bias cell with its loads, and the sense bench
measures two schematic units and one cmfb on the bias lines of a filter. "Model"
marks a figure of the Python model, and "RTL" one of the logic in Icarus.

Block diagram
-------------

.. code-block:: text

                       tune3[3:0]                        tune4[3:0]
                           |                                 |
     inp ----+      +------v------+    node 2      +---------v---+
             | Gm1  |  Gm3, 8 x   |   (v2p, v2n)   |  Gm4, 8 x   |
     inn ----+--->  |  unit + C2  |--------------->|  unit + C1  |--+  inputs crossed
                |   +-------------+                +-------------+  |
                |          ^                                        |
                v          |           node 1 (outp, outn)          |
        outp, outn <-------+----------------------------------------+
                |   Gm2, inputs crossed (damping)   cmfb on each node
                |   ngm, preset (test mode)         bias (constant gm, vcm)
                +-> comparator --> comp --> orcbiquad_ctrl --> count[9:0],
                                     osc_en, preset <--   count_valid, osc_fail

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Block
     - Instances
     - Contents
   * - gm_unit
     - 4
     - Gm1 and Gm2, two units each. NMOS input pair with NMOS cascodes, PMOS loads
       split into a fixed part on vbp and a part under common-mode control, NMOS tail,
       enable switches on the gate lines
   * - gm_integrator
     - 2
     - Gm3 with C2 and Gm4 with C1. Eight gm_unit and the integrating MIM capacitor
       as two cross-connected halves. Drawn by layout/gm_integrator.py
   * - cmfb
     - 2
     - Common-mode loop of each integrating node. Segmented res_high_po sense string
       with bridging capacitors, NMOS error pair, diode-connected PMOS driving the
       controlled load gates
   * - ngm
     - 1
     - Cross-connected NMOS pair on node 1 with its steered tail on a 1/R reference
       of its own, the preset switches across C1 and C2 and the start imbalance
   * - bias
     - 1
     - Constant-gm core with res_high_po and start-up, the vbn, vbcas and vcm lines,
       and vbp from a replica unit servoed to vcm
   * - comparator
     - 1
     - Two-stage open-loop comparator with an inverter buffer, powered only in test
       mode, output held low when off
   * - orcbiquad_ctrl
     - 1
     - Test sequencer, edge counter and code search (SystemVerilog)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - differential input, common mode at vcm
   * - outp, outn
     - analog out
     - bandpass output (node 1)
   * - vcm
     - analog out
     - common-mode reference for the source stage, high impedance
   * - tune3[3:0], tune4[3:0]
     - static in
     - thermometer enables of units 4 to 7 of Gm3 and Gm4, nominal 0011
   * - pd
     - in
     - power-down, active high, asynchronous
   * - test_en
     - in
     - test mode, asynchronous
   * - clk_ref
     - in
     - 1 MHz reference clock, used in test mode only
   * - rst_n
     - in
     - logic reset, active low, asynchronous
   * - count[9:0]
     - out
     - rising comparator edges in the 64-cycle gate, saturating at 1023
   * - count_valid
     - out
     - count is final and belongs to the present test-mode run
   * - osc_fail
     - out
     - the present run has no complete count
   * - search_en
     - static in
     - test-mode runs choose and apply the tuning code on chip
   * - code_valid
     - out
     - a searched code is held and applied

osc_en, preset, comp, search_sel, search3 and search4 connect the analog core to
orcbiquad_ctrl and are not pins of the IP.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Source impedance, differential
     -
     - 1
     -
     - kOhm
   * - Load on outp and on outn
     -
     -
     - 100
     - fF
   * - clk_ref frequency
     -
     - 1
     -
     - MHz

Every figure in this manual is simulated at the three corners below. The slow corner
pairs slow transistors with the cold end, the low supply and the high resistor and
capacitor values, and the fast corner pairs fast transistors with the hot end, the
high supply and the low values. The other pairings, and the passives against the
transistors, are covered in the Crossings document.

.. include:: datasheet_tables.rst
   :start-after: .. begin corners
   :end-before: .. end corners

Characteristics
---------------

Every row of the specification, and each row that the project adds, is given below
with the least, typical and greatest figure over the corners. A row is met when its
figure holds at every corner that it names. A row that the run holds no figure for
is shown as not run, and its status says why it is open. The rows that depend on
the test mode are described under Test mode.

.. include:: datasheet_tables.rst
   :start-after: .. begin rows
   :end-before: .. end rows

Normal operation
----------------

The filter realises H(s) = (gm1/C1) s / (s^2 + (gm2/C1) s + gm3 gm4/(C1 C2)) with
C1 = C2 = C. For unit transconductance Gu and n3 and n4 units in Gm3 and Gm4, the
centre frequency is f0 = sqrt(n3 n4) Gu / (2 pi C), Q is sqrt(n3 n4)/n2 and the peak
gain is n1/n2. Gm1 and Gm2 hold two units each, so Q is 3 and the gain is 1 at the
nominal six and six units. Gm2 has its inputs crossed onto its own outputs and acts
as the damping conductance. Gm4 has crossed inputs and closes the resonator loop.

The constant-gm bias makes Gu track 1/R of a res_high_po resistor, so the untrimmed
centre frequency follows the product of that resistor and the MIM capacitor. This
product sets the spread over the corners, which the tuning removes.

Each integrating node has its own common-mode loop. vbp comes from a replica unit in
the bias cell that a slow servo holds at vcm, so the two loops correct only mismatch.
An off unit has its tail node and
cascode gate at vss and its load gates at vdd, so none of its nodes floats and the
operating point does not depend on the tuning history.

.. include:: datasheet_tables.rst
   :start-after: .. begin response
   :end-before: .. end response

The output noise is taken from .noise at nominal code. It is the noise of the filter
in normal mode, where no clocked circuit runs.

.. include:: datasheet_tables.rst
   :start-after: .. begin noise
   :end-before: .. end noise

Tuning
------

Units 0 to 3 of each array are always on. Units 4 to 7 of Gm3 follow tune3[0] to
tune3[3], and those of Gm4 follow tune4[0] to tune4[3], so n3 is four plus the number
of ones in tune3. Because the units are identical, any pattern with the same number
of ones gives the same unit count. The table uses the thermometer code filled from
bit 0, which the tester procedure applies. The pins are static and must be settled
before a measurement. Every code is simulated, not computed from the nominal one.

.. include:: datasheet_tables.rst
   :start-after: .. begin codes
   :end-before: .. end codes

.. include:: datasheet_tables.rst
   :start-after: .. begin tuneplot
   :end-before: .. end tuneplot

The untrimmed centre frequency also moves with mismatch, mostly through the bias
core and its mirrors. Ten samples of the ac bench read 1.32, 1.52 and 1.11 percent
sigma at tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98, and mean less three sigma is
1.504 MHz at ss_n40C_1v62, mean plus three sigma 2.663 MHz at ff_125C_1v98
(schematic bias with Gm3 and Gm4 extracted, `signoff sim signoff/orcbiquad.toml ac
--corner CORNER --samples 10`, budget in doc/mismatch.rst). A part can be tuned
into 1.7 to 2.3 MHz when its nominal-code centre frequency lies between 1.275 and
3.45 MHz, that is, for nominal-code counts of 77 to 206 (the count window of the
Tester procedure document).

Test mode
---------

When test_en is raised, the negative-conductance cell is switched across the first
integrator while Gm2 stays in place. Its gm exceeds that of Gm2, so the filter
oscillates near its centre frequency, and the tanh limiting of its weakly inverted
pair holds the amplitude within the 80 to 130 mV peak differential of the amplitude
row. The comparator
squares node 1, and orcbiquad_ctrl counts its rising edges over 64 cycles of clk_ref.
A count of 128 corresponds to 2.0 MHz.

The sequence is timed in clk_ref cycles from the rising edge on which test_en has
passed its two-stage synchroniser. test_en itself is asynchronous and must be held
high for the whole run.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - clk_ref rising edge
   * - test_en synchronised, osc_en and preset rise
     - 0 (the second edge after test_en rises)
   * - preset falls, the oscillation starts
     - 2
   * - gate opens
     - 20
   * - gate closes, exactly 64 cycles later
     - 84
   * - count latched, count_valid rises
     - 87 to 89
   * - count_valid and osc_fail rise if no count has been latched
     - 92

While preset is high, C2 is shorted and C1 is shorted through a switch that a
built-in imbalance current crosses, so the oscillation starts from the same state in
every run. The gate is passed into the comparator's clock domain through two of its
own flip-flops, and the count starts and stops on counted edges. Once the gate has
come back low through two more clk_ref flip-flops, the count is latched and
count_valid rises. This takes three to five cycles after the gate closes for an
oscillation of 1.5 to 2.5 MHz, so count_valid rises about 90 us after test_en.

If the comparator never toggles, or stops inside the gate, the gate never comes back
low. count_valid then rises at edge 92 with osc_fail set and count at zero. count
saturates at 1023. The outputs hold until test_en falls. test_en low or rst_n low
turns the oscillator off and clears count, count_valid and osc_fail at once, even
with clk_ref stopped.

The oscillation runs a few percent below the AC centre frequency because Gm3 and
Gm4 compress at its amplitude. The tester therefore scales the count to a frequency
as k_osc x count / 64 us, where k_osc is one fixed number for every part, and then
chooses the unit counts n3 and n4 whose ideal ratio sqrt(n3 n4)/6 brings the scaled
frequency closest to 2.0 MHz. The steps are given in the Tester procedure document.
The trim bench follows the same steps at each corner. The table gives its count at
nominal code, the k_osc it used, the chosen code and the AC centre frequency at both
codes.

.. include:: datasheet_tables.rst
   :start-after: .. begin count
   :end-before: .. end count

.. include:: datasheet_tables.rst
   :start-after: .. begin startup
   :end-before: .. end startup

Power-down
----------

With pd high every analog block is off and the supply current falls to leakage.
pd also clears a test-mode run in orcbiquad_ctrl, as test_en low does, and keeps a
searched code. When pd falls, the bias core restarts, the tail lines of the units and
the cmfb amplifiers follow once a detector sees vbp settled, and the four integrating
nodes come down from vdd tied together until wake falls about 6 us later. The
common-mode integrators keep their state through pd. After wake falls, both common
modes leave the 10 mV window again while the integrators' mirrors recharge, so the
wake_time row (20 us) is missed at the three corners.

.. code-block:: text

   pd       ____/""""""""""""\_________________________________________
   vbn      """"\____________/"""""""""""""""""""""""""""""""""""""""""""
   vbp      ____/""""""""""""""""\_______________________________________
   ready    """"\_________________/""""""""""""""""""""""""""""""""""""""
   tails    """"\_________________/""""""""""""""""""""""""""""""""""""""
   wake     ____/"""""""""""""""""""""""""""""""""""\____________________
   nodes    run | at vdd     | tied, common mode to vcm   | released, run
                |<- pd ----->|<------------ wake_time --------------->|

wake_time is counted from pd falling until the supply current is within 1 percent of
its value before pd, both common modes are within 10 mV of vcm, the differential
output is within 2 mV of its value before pd, and wake has fallen. The idd bench
measures both figures in its own transient at the nominal code, with a 4 us pulse,
and judges the wake-up windows until 86 us after pd falls.

.. include:: datasheet_tables.rst
   :start-after: .. begin powerdown
   :end-before: .. end powerdown

The Power-down document (doc/power_down.rst) gives the sequence in full, the
common modes after wake falls, and the drift of the held integrators over a 10 ms
duty cycle. At ff_125C_1v98 that drift reaches about 84 mV, and a wake-up after so
long a pulse at that corner has not been simulated.

On-chip code search
-------------------

With search_en high, a test-mode run chooses the tuning code from its own count and
applies it, so a part can be tuned in the system with no tester. orcbiquad_ctrl
holds the searched code and drives it on search3 and search4, and a static CMOS
multiplexer in the analog core (tune_mux) applies it to the arrays when search_sel
is high and passes tune3 and tune4 otherwise. The multiplexer sits in the core
because the logic's outputs are zero in every operating-point, AC and noise
analysis, so every such bench runs with search_sel low and the pins in control.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Port of orcbiquad_ctrl
     - Direction
     - Function
   * - search_en
     - static in
     - the next test-mode run counts at the nominal code and its count sets the code
   * - pd
     - in, asynchronous
     - clears the run as test_en low does, and keeps the held code
   * - rst_n
     - in, asynchronous
     - clears the held code, search_sel and code_valid
   * - search_sel
     - out, to tune_mux
     - 1 while a search runs or a code is held, and the arrays then follow search3
       and search4; 0 after reset, when they follow tune3 and tune4
   * - search3[3:0], search4[3:0]
     - out, to tune_mux
     - applied code of units 4 to 7 of Gm3 and Gm4, thermometer from bit 0, 0011
       after reset
   * - code_valid
     - out
     - the applied code equals the held code, and no search is running

The search runs inside an ordinary test-mode run, timed as under Test mode in
clk_ref edges from the synchronised rise of test_en. Every change of the applied
code is one unit of one array on one clk_ref edge. When both arrays must move, they
take turns, so no bias line takes the gate charge of two units in one cycle.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - clk_ref rising edge
   * - the run is seen, search_sel rises and code_valid falls
     - 2
   * - the applied code steps to the nominal (6, 6), at most four units
     - 3 to 6
   * - gate opens, count as under Test mode
     - 20 to 84
   * - count_valid rises
     - K = 87 to 89
   * - count_valid seen high on two edges in a row, the chosen code becomes the
       held code
     - K + 3
   * - the applied code steps to the held code, at most four units, and
       code_valid rises on the edge that completes it (on K + 3 for (6, 6))
     - K + 4 to K + 7
   * - after osc_fail at edge 92, the applied code steps back to the held code
     - 95 to 98

.. code-block:: text

   test_en     __/""""""""""""""""""""""""""""""""""""""""""""""""""""""""\___
   search_sel  ____/"""""""""""""""""""""""""""""""""""""""""""""""""""""""""""
   applied     held |to (6, 6)| (6, 6) ........................ |one unit a cycle| held
   gate        ____________/""""""" 64 cycles """""""\______________________
   count_valid _____________________________________________/""""""""""""""\___
   code_valid  """"\_______________________________________________/"""""""""""
   clk_ref     0   2    3..6   20                  84   K      K+3  K+4..K+7

A search therefore takes one count of about 92 us and then one unit per 1 us cycle,
and code_valid rises at most 96 us after the synchronised test_en. test_en must stay
high for at least three clk_ref cycles after count_valid rises, or the run counts
as aborted. It is normally held until code_valid, so that the code is switched while
the oscillator still runs, and may then fall.

The choice is the tester procedure's own (search_code in model/orcbiquad/tester.py):
the count is scaled by the oscillator ratio at the nominal code and the unit counts
whose ideal ratio brings it closest to 2.0 MHz are taken. The search applies no
count window, so a part below the window gets (8, 8) and one above it or saturated
gets (4, 4). A count of zero chooses nothing and is treated as a failed run. The
logic compares the count against thresholds that model/orcbiquad/search_thresholds.py
computes from that function for every count and writes into
rtl/orcbiquad_search_thresholds.svh. `make search-thresholds` rewrites the include,
and `make oscillator-table` does so whenever it regenerates the table.

The held code and code_valid are registers on clk_ref that only rst_n clears, so
they outlive test_en low and pd, and a duty-cycled receiver searches once after
reset. A run replaces the held code only when it ends with a valid count.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Event
     - Held code
     - Applied code, search_sel, code_valid
   * - rst_n low
     - none
     - 0011 and 0011, search_sel 0 so the pins act, code_valid 0
   * - search run starts
     - kept
     - steps to (6, 6), search_sel 1, code_valid 0
   * - run ends with a valid count of 1 or more
     - the code chosen from the count
     - steps to it, code_valid 1 once there
   * - run ends with osc_fail or a count of 0, or test_en or pd falls before the
       count is taken
     - kept
     - steps back to the held code, code_valid 1 once there; with no code held it
       stays at (6, 6) and search_sel falls
   * - pd, or test_en low, outside a search
     - kept
     - unchanged
   * - run with search_en low
     - kept
     - unchanged, a held code stays applied

The search's part of orcbiquad_ctrl runs on clk_ref alone. test_en and pd clear
osc_en, count_valid, osc_fail and count without a clock, so each is sampled by one
capture flop and the state machine reads only the captures. The choice is taken
from the count on the first edge that sees count_valid and held there, and it is
accepted only if count_valid is still high on the next edge, so a clear that races
the first sample can lose a result but never leave a mixed code. For the same
reason the count reaches the code register only after count_valid, as it reaches
the count outputs. rst_n moves the arrays back to the pins at once, which can switch
several units in one step.

The logic bench checks the search against a reference model of its own in
rtl/tb/orcbiquad_ctrl_tb.sv at every output strobe, with one unit per cycle and the
turns of the two arrays checked on every step. It covers searches from the nominal
and from a held code, a pd pulse with test mode off, a stopped comparator and an
oscillation that dies in the gate after a good search, test_en dropped in the gate,
pd and rst_n each asserted in one case per cycle 0 to 104 of a search, and a run
with search_en low that leaves a held code applied. rtl/tb/orcbiquad_search_choice_tb.sv
prints the code for every count from 0 to 1023, and benches/logic.py adds each
disagreement with search_code to the failures figure. The run of benches/logic.py on
these sources reads failures = 0 over 215 searches and 1975 code steps, with
choice_disagreements = 0 and unknown_outputs = 0 (RTL in Icarus).

With the search, orcbiquad_ctrl holds 74 flip-flops in 4527 um2 of sky130hd cells
on a 120 by 120 um die. Routed by the stock OpenROAD flow, it meets setup with 48.6
ns and hold with 0.154 ns of slack over the slow and fast corners with a 5 percent
derate, with no routing violation (`signoff sim signoff/orcbiquad.toml logic flow
--samples 0`, flow bench).

Code search, analog side
------------------------

The tuning pins and the code that orcbiquad_ctrl searches meet in tune_mux, a static
CMOS cell placed between the pins and units 4 to 7 of Gm3 and Gm4. With search_sel
low the arrays follow tune3 and tune4, as in every AC, noise and operating-point
bench, where the logic's outputs are held at zero. With search_sel high they follow
search3 and search4. Each bit is an AND-OR-invert gate of three pairs (search_sel and
the searched level, its inverse and the pin, the pin and the searched level) into
an inverter that drives one unit's enable. The third pair holds a bit whose pin and
searched level agree while search_sel changes, so with the pins at nominal (0011)
the rise and fall of search_sel move no unit.

A unit that turns on connects its own gate lines, held at vdd and vss while it is
off, to the shared vbp, vbcas, vbn and cmfb lines, and shares their charge with
every other unit. Each bit therefore also carries gates of the unit's own device
types on those lines, two fixed-load fingers on vbp, three controlled-load fingers
on the cmfb line of its array, two cascode fingers on vbcas and a tail finger on
vbn. Their channels are driven the other way on the turn-on edge, so they return
about the charge that the unit takes, and the cancellation follows the corners as
the unit's own devices do. A unit that turns off gives nothing back to the lines,
so the drivers of these channels are starved on the turn-off edge, from vbp and vbn,
and the cancelled charge returns over about a microsecond, slower than the
common-mode loops respond. The cell draws only leakage current.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - tune_mux, 5 fF on each output, bias lines from sources
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - output change while search_sel changes, pin and searched level agree (mV)
     - 0.37
     - 0.38
     - 0.44
   * - delay from search_sel to an output (ns)
     - 3.09
     - 4.60
     - 2.39
   * - supply current, 2.8 to 3 us after an output changes (nA)
     - 0.23
     - 6.77
     - 1.95

These are schematic figures of the block deck (`signoff sim
benches/blocks/blocks.toml tune_mux --corner CORNER --samples 0 --schematic`). Every
stack in the cell has an off device in either state. The larger current at
ss_n40C_1v62 is most likely the end of the cancelling gates' charge through the
starved drivers, which run slowest there, and it was not followed further.

The logic applies its code while the oscillator still runs, one unit per clk_ref
cycle, taking turns between the arrays, and tune_mux cancels most of the charge
that each step shares with the bias lines. The trim bench runs its count with
search_en high, so one transient shows the whole search in transistors: the logic's
code against the tester procedure's choice for the same count, the AC centre
frequency at that code (a second, AC run), the test-mode frequency over three
periods from 1 us after code_valid divided by the model's ratio at that code, and
the peak common-mode excursion of both integrating nodes against vcm from
count_valid to 4 us after code_valid. Its rows hold the code to the tester's, both
frequencies to 1.8 to 2.2 MHz and the excursion to 100 mV at every corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin search
   :end-before: .. end search

The searches at the three corners step at most three units. The switch decks drive
search_sel and the searched code from bench sources, in the logic's order, from six
and six to eight and eight units and to four and four, once the oscillation is
steady, and read the same excursion. Their rows hold the step up at ss_n40C_1v62 and
the step down at ff_125C_1v98 to 100 mV, the worst cases of DR20, and the run leaves
the other corners out.

.. include:: datasheet_tables.rst
   :start-after: .. begin switch
   :end-before: .. end switch

Model against transistors
-------------------------

The Python model of the filter's errors and noise takes unit gm, output conductance
and capacitance from block simulations at each corner. Its figures are printed by the
model bench of the same run and are given beside the transistor figures that they
predict. The transistor figure beside the Q shift is the sense-network loss as a
share of gm2, which accounts for most of that shift. The one beside k_osc is the AC
centre frequency over the count frequency at nominal code, the factor that a perfect
k_osc would equal at that corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin model
   :end-before: .. end model

Supply current and area
-----------------------

The supply current is taken from a transient from power-up at nominal code with test
mode off. The current in test mode is not measured by any bench of the sign-off run.
Only gm_integrator is drawn so far, and its figures come from its own sign-off run
(``signoff run signoff/gm_integrator.toml``), which holds the drawn array's DRC, LVS
and extraction. The area of the whole IP is not known until the other blocks are
drawn.

.. include:: datasheet_tables.rst
   :start-after: .. begin supply
   :end-before: .. end supply

.. figure:: gm_integrator_layout.png
   :alt: gm integrator layout
   :width: 60%

   The drawn gm_integrator as built by ``make layout`` from layout/gm_integrator.py,
   rendered by layout/gm_integrator_png.py. The switched units are interleaved
   between the fixed ones, and every pair is a common-centroid group.

Sign-off status
---------------

Only a sign-off run whose last line is SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has failed only on rows that stand in signoff/pending, and no release
is cut from it.

.. include:: datasheet_tables.rst
   :start-after: .. begin status
   :end-before: .. end status

Outside the sign-off run, the test-mode amplitude holds 80 to 130 mV at the four
crossings of the ranges (94.8 to 119.1 mV), and the ngm ratio to gm2 holds 1.144 to
1.299 against the 1.13 to 1.61 of its crossing row (`make crossings`, schematic
bias and ngm with Gm3 and Gm4 extracted, doc/crossings.rst). With five mismatch
samples at each corner the amplitude reads 92.8 to 122.6 mV at tt_027C_1v80, 79.1 to
109.8 mV at ss_n40C_1v62 and 104.5 to 132.6 mV at ff_125C_1v98 (`make
osc-mismatch`), so one sample at each outer corner falls outside 80 to 130 mV, and
the count error over mismatch reaches 4.68 percent in one sample at ss_n40C_1v62
against the 4 percent of its target (`make trim-mismatch`). Both stand in
signoff/pending. The untrimmed centre frequency spreads by 1.1 to 1.5 percent (one
sigma) with mismatch, as the tuning section gives.

The tables and plots of this manual are generated from a sign-off run:

.. code-block:: sh

   signoff run signoff/orcbiquad.toml
   signoff run signoff/gm_integrator.toml
   make datasheet RUN=build/signoff/orcbiquad
