Filter model
============

The filter model is a two-node linear network with the filter's own block
admittances, measured at each corner by block decks, plus describing functions for
the large-signal cases. It is coded in model/orcbiquad/filter.py, reads its
parameters through model/orcbiquad/parameters.py and is run by the model bench
(benches/model.py), which prints its figures beside one AC run of the transistors.

Equations
---------

All quantities are differential. An admittance or a transconductance is the current
into a block's p pin (or delivered to its p output) per volt between its p and n
pins, with the opposite current at the n pin. Node 1 is outp/outn and holds C1, node
2 is v2p/v2n and holds C2.

.. code-block:: text

   (Y1 + gm2) V1 + gm4 V2 = gm1 Vin
   -gm3 V1 + Y2 V2 = 0

Y1 and Y2 are the sums of every load on each node, each taken as a conductance and
a capacitance from its complex value at 2 MHz. A transconductance keeps its
magnitude at 2 MHz and its phase as a delay. The 2 by 2 system is solved at each
frequency. f0 is the frequency of the largest \|V1/Vin\|, the peak gain is its value
there and Q is f0 over the bandwidth between the -3 dB points, as the ac bench
measures them. For lossless nodes this reduces to f0 = sqrt(gm3 gm4/(C1 C2))/(2 pi),
Q = sqrt(gm3 gm4)/gm2 and a peak gain of gm1/gm2.

Gm1 and Gm2 are two schematic units each. Gm3 and Gm4 are the extracted
gm_integrator, measured with four and with eight units on, and a code of n units
takes n - 4 quarters of the step between the two. The figures of every code in
between therefore come from the model, not from a measurement at that code.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Node
     - Loads
   * - 1
     - outputs of Gm1 and Gm2, inputs of Gm2, output of Gm4 with C1, inputs of Gm3,
       one sense network, the ngm (idle, or powered in test mode), the comparator
       (off, or powered in test mode), wiring capacitors of the top level and the
       bench's 100 fF loads
   * - 2
     - output of Gm3 with C2, inputs of Gm4, one sense network, the ngm's preset
       switches, wiring capacitors of the top level

Q shift from loading
--------------------

The Q shift (``q_shift_pct``) compares Q with the real part of both sense networks'
admittance and of every unit's output admittance, on and off, against Q without
them. Every other part of the model, the excess phase of the transconductors
included, stays the same in both.

Noise
-----

Each switched-on unit puts its own differential output current noise into its output
node, and each sense network puts in 4kT times the real part of its admittance at
2 MHz. The noise of a unit is the density of the unit deck's .noise run from 100 kHz
to 10 MHz, interpolated in log-log. Node 1 carries the noise of Gm1, Gm2 and Gm4,
node 2 that of Gm3. The output density is \|Z11\|^2 S1 + \|Z12\|^2 S2, with Z the
inverse of the node matrix, integrated from 100 kHz to 10 MHz. The bench source's
1 kOhm is left out. Its 4 nV/rtHz over the filter's noise bandwidth adds about 4 uV
in quadrature, 0.03 percent of the total.

Third harmonic
--------------

The unit deck ramps one unit's differential input from -0.4 to 0.4 V with its
outputs held and records its differential output current. The odd part of that
curve, scaled to each block's transconductance, is the large-signal curve of every
transconductor. For a tone at the model's f0 with 50 mV peak (100 mVpp)
differential input, the linear solution gives the input phasor a of each block.
Each block then puts h3(\|a\|) exp(3j arg a) into its output node at 3 f0, where
h3 is the third Fourier coefficient of its curve, and the 2 by 2 system at 3 f0
gives the third harmonic at node 1.

Test mode
---------

In test mode the node-1 admittance holds the powered ngm and the powered comparator.
The ngm is (I_T/2) tanh(v/V_L), with I_T its measured tail current and V_L =
I_T/(2 g) from its measured negative conductance g, so its describing function
equals g at small swing. The comparator is held 100 mV to each side of its threshold
and the two admittances are averaged, because it is decided for most of a period
and at balance its first stage's gain would multiply its input overlap capacitance. Gm2, Gm3 and Gm4 take the describing function of the
unit curve at the amplitude of their own input, node 1 for Gm2 and Gm3 and node 2 for
Gm4. The oscillation amplitude A and frequency f_osc are the solution of node 1's
complex current balance with V1 = A and V2 from node 2. Gm2's compression lowers the
loss and raises A. The compression of Gm3 and Gm4 lowers f_osc.

``osc_ratio`` is f_osc over the normal-mode f0 at the same code. The tester scales
the count by K_OSC = 1/osc_ratio at tt_027C_1v80 and nominal code, one number for
every part and corner. model/orcbiquad/oscillator_table.py holds K_OSC and the ratio
at all 25 codes at that corner. It is generated, never edited, by

.. code-block:: text

   signoff sim signoff/orcbiquad.toml model --corner tt_027C_1v80 --samples 0 --out build/model_table
   python3 benches/model.py --table build/model_table

The bench prints the K_OSC of the committed table at every corner, and
``count_error_model_pct``, the count error that the model predicts at that corner
with it.

Parameters
----------

Each block deck holds the whole filter at nominal code with its input at rest, and
biases the block under test from the filter's lines (xdut.vbn, xdut.vbcas,
xdut.vbp, vcm and the node-1 control line xdut.vcmfb1), with its ports held at vcm
by ideal sources. Every
deck must reach its operating point by Newton. The bench fails a deck whose log shows
ngspice's transient fallback. The bench writes the parameters into
parameters.json in the run folder and the model reads them back from there. A
missing or garbled file, or a missing key, is an error.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Deck (benches/model/)
     - Analysis
   * - Unit transconductance, input and output admittance
     - unit.sp
     - AC at 2 MHz, one instance per drive
   * - Unit output current noise
     - unit.sp
     - .noise, 100 kHz to 10 MHz, output currents through current-controlled sources
   * - Unit large-signal curve
     - unit.sp
     - transient ramp of the input, -0.4 to 0.4 V in 10 us
   * - Integrator transconductance, input and output admittance (C1, C2), with four
       units on and four off, and with eight on
     - integrator.sp
     - AC at 2 MHz on one extracted instance, tuning pins and drives altered
   * - Sense network admittance
     - loads.sp
     - AC at 2 MHz
   * - ngm admittance on both nodes, idle and powered, and tail current
     - loads.sp
     - AC at 2 MHz, operating point
   * - Comparator admittance, off and powered
     - loads.sp
     - AC at 2 MHz
   * - Wiring and bench load capacitors
     - top/orcbiquad.spice, benches/model/ac.sp
     - read from the netlists
   * - f0, Q, peak gain and output noise of the transistors
     - ac.sp
     - AC and .noise of the whole filter at nominal code

At tt_027C_1v80 a unit reads 9.25 uS with 8.4 nS of output conductance (an intrinsic
gain of 1100), the integrator output 4.18 pF, a sense network 221 nS and 136 fF, and
the powered ngm -22.6 uS with a 3.88 uA tail.

Results
-------

Runs: ``signoff sim signoff/orcbiquad.toml model --corner CORNER --samples 0 --out
build/model_CORNER`` for the model and the AC run of the transistors. The other
transistor figures are from ``signoff run signoff/orcbiquad.toml`` (noise, hd3, osc
and trim benches) on the same cells. Gm3 and Gm4 are extracted in every run.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - Source
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - f0 (MHz)
     - model
     - 1.9906
     - 1.7132
     - 2.3430
   * -
     - transistors, AC
     - 1.9898
     - 1.7122
     - 2.3456
   * - f0 error (%, limit 3)
     - model
     - 0.045
     - 0.060
     - 0.087
   * - Q
     - model
     - 3.069
     - 3.049
     - 3.084
   * -
     - transistors, AC
     - 3.066
     - 3.054
     - 3.076
   * - Q shift from loading (%, limit 5)
     - model
     - 3.11
     - 3.35
     - 3.06
   * - Output noise (uV rms)
     - model
     - 177.0
     - 156.1
     - 208.2
   * -
     - transistors, .noise
     - 176.8
     - 156.2
     - 207.9
   * - HD3 at f0, 100 mVpp (dBc)
     - model
     - -58.0
     - -55.1
     - -61.4
   * -
     - transistors, hd3 bench
     - -59.5
     - -57.3
     - -62.4
   * - Oscillation amplitude (mV peak)
     - model
     - 99.6
     - 91.5
     - 103.5
   * -
     - transistors, osc bench
     - 105.3
     - 97.4
     - 106.6
   * - f_osc / f0 at nominal code
     - model
     - 0.9397
     - 0.9286
     - 0.9552
   * -
     - transistors, count / 64 us over AC f0
     - 0.9345
     - 0.9217
     - 0.9528

The model reads HD3 1 to 2 dB worse and the amplitude 3 to 6 percent lower than the
transistors. Its frequency ratio is 0.3 to 0.8 percent above the counted one, part of
which is the count's resolution of one edge in 64 us. With K_OSC = 1.06417 the
counts of the sign-off run give 0.6 (tt), 1.9 (ss) and 1.4 (ff) percent against the
AC f0.

The bench takes about one minute a corner on one core (58 s at tt_027C_1v80 alone,
67 to 68 s with the three corners side by side), most of it in the integrator deck.
