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
     - Test sequencer and edge counter (SystemVerilog)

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

osc_en, preset and comp connect the analog core to orcbiquad_ctrl and are not pins of
the IP.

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

With pd high every analog block is off and the supply current falls to leakage, a
fraction of a microamp at the typical corner. When pd falls, the bias restarts and
the filter is back within 20 us, starting from the state of its common-mode
integrators before pd. The sequence, the current in power-down at every corner, the
wake-up time at four, six and eight units and the drift of the held integrators are
given in the Power-down document (doc/power_down.rst).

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
