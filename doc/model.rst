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

Y1 and Y2 are the sums of every load on each node. The block decks sweep every
admittance and transconductance from 0.8 to 4 MHz in steps of 0.2 MHz, and the model
reads them at one frequency by linear interpolation: the normal-mode filter at its
own f0, found by iteration, and the test-mode loop at its oscillation frequency.
Each load is taken there as a conductance and a capacitance, and a transconductance
keeps its magnitude and takes its phase as a delay. The sense networks' conductance
grows with frequency (at ff_027C_1v80_rchigh 174 nS at the loop's 1.47 MHz against
223 nS at 2 MHz), so reading every block at 2 MHz would misplace the loss of a loop
that runs 30 % below it. The 2 by 2 system is then solved at each frequency with
those values. f0 is the frequency of the largest \|V1/Vin\|, the peak gain is its
value there and Q is f0 over the bandwidth between the -3 dB points, as the ac bench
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
f0. The noise of a unit is the density of the unit deck's .noise run from 100 kHz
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
The comparator is held 100 mV to each side of its threshold and the two admittances
are averaged, because it is decided for most of a period and at balance its first
stage's gain would multiply its input overlap capacitance.

The oscillation is the settled solution in time of the two node equations, with
every block's measured large-signal curve:

.. code-block:: text

   C1 dV1/dt = -G1 V1 - g (V1 - n(V1)) - gm2 u(V1) - gm4 u(V2)
   C2 dV2/dt = gm3 u(V1) - G2 V2

C and G are the capacitance and conductance of each node's loads in test mode, so
G1 holds the ngm's negative conductance -g. u is the unit curve over its slope at
zero, and n is the ngm's curve over its slope, taken from a ramp of node 1 with the
ngm powered and node 2 held. The ngm's shape is therefore measured, not assumed to
be a tanh. Each transconductor's excess phase enters as a delay of 0.3 to 0.7 ns,
as i = gm (u(v) - delay u'(v) dv/dt). A state of its own for each delay would be
stiff against a step of a 256th of a period.

A fixed-step Runge-Kutta run starts at the describing function's amplitude and stops
when the mean period and the mean swing of the last eight periods both move by less
than 1e-6 and 1e-5 against the eight before, which takes 23 to 41 periods at nominal
code. The zero crossings of V1 come from a cubic through each step's ends and
slopes, and the extremes from a parabola through three samples. The amplitude A is
half the peak-to-peak of V1, as the osc bench reads it, and f_osc is the inverse of
the mean period. The solution in time carries the harmonics that the ngm's limiting
puts on node 1, which the describing function leaves out.

``osc_ratio`` is f_osc over the normal-mode f0 at the same code, and d = 1 -
``osc_ratio``. The bench prints d in two terms:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``d_constant_pct``
     - d with Gm3 and Gm4 at their small-signal transconductance, so with no
       compression. Gm2 and the ngm keep their curves, which hold the amplitude.
   * - ``d_compression_pct``
     - d less the constant part
   * - ``d_ngm_load_pct``
     - constant part lost when the powered ngm's capacitance on node 1 and its
       admittance on node 2 take their idle values, the negative conductance kept
   * - ``d_comparator_pct``
     - constant part lost when the comparator takes its powered-down admittance
   * - ``d_harmonics_pct``
     - constant part lost when the describing function replaces the solution in time
   * - ``d_rest_pct``
     - the remainder: node 2's loss and the excess phase, which move the oscillation
       and the AC peak apart

The describing-function figures are printed beside them as ``amp_df_mvpk`` and
``osc_ratio_df``.

The tester scales the count by K_OSC = 1/r at nominal code, one number for every
part and corner. model/orcbiquad/oscillator_table.py holds K_OSC and r at all 25
codes. r at each code is the midpoint of the least and greatest model ratio over
tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98, so the count error that the model
predicts is equal and opposite at the slow and fast corners. The table is generated,
never edited, by ``make oscillator-table``:

.. code-block:: text

   signoff sim signoff/orcbiquad.toml model --corner tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0 -j 3 --out build/model_table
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
     - AC from 0.8 to 4 MHz, one instance per drive
   * - Unit output current noise
     - unit.sp
     - .noise, 100 kHz to 10 MHz, output currents through current-controlled sources
   * - Unit large-signal curve
     - unit.sp
     - transient ramp of the input, -0.4 to 0.4 V in 10 us
   * - ngm large-signal curve, powered, on node 1
     - ngm.sp
     - transient ramp of node 1, -0.4 to 0.4 V in 10 us, node 2 held
   * - Integrator transconductance, input and output admittance (C1, C2), with four
       units on and four off, and with eight on
     - integrator.sp
     - AC from 0.8 to 4 MHz on one extracted instance, tuning pins and drives altered
   * - Sense network admittance
     - loads.sp
     - AC from 0.8 to 4 MHz
   * - ngm admittance on both nodes, idle and powered, and tail current
     - loads.sp
     - AC from 0.8 to 4 MHz, operating point
   * - Comparator admittance, off and powered
     - loads.sp
     - AC from 0.8 to 4 MHz
   * - Wiring and bench load capacitors
     - top/orcbiquad.spice, benches/model/ac.sp
     - read from the netlists
   * - f0, Q, peak gain and output noise of the transistors
     - ac.sp
     - AC and .noise of the whole filter at nominal code

At tt_027C_1v80 and 2 MHz (make model-corners) a unit reads 9.30 uS with 8.8 nS of
output conductance (an intrinsic gain of 1050), the integrator output 4.18 pF, a
sense network 221 nS and 136 fF, and the powered ngm -22.8 uS with a 3.92 uA tail.

Results
-------

Run: ``make model-corners``, which runs the model bench and the osc bench from
benches/model_corners.toml at the three corners and the four crossings of
benches/crossings.toml, with Gm3 and Gm4 extracted and the other blocks from their
schematics. The crossing at ss_n40C_1v62 with nominal passives is named
ss_n40C_1v62_rcnom there, beside the corner of the same name with high passives.
benches/model_corners.py then writes the test-mode table below. The transistors'
f_osc/f0 is the osc bench's f_osc_hz over the f0 of the model bench's own AC run
at the same corner.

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
     - 1.9995
     - 1.5748
     - 2.5778
   * -
     - transistors, AC
     - 1.9995
     - 1.5749
     - 2.5782
   * - f0 error (%, limit 3)
     - model
     - 0.001
     - 0.004
     - 0.015
   * - Q
     - model
     - 3.068
     - 3.058
     - 3.073
   * -
     - transistors, AC
     - 3.069
     - 3.058
     - 3.074
   * - Q shift from loading (%, limit 5)
     - model
     - 3.13
     - 3.10
     - 3.38
   * - Output noise (uV rms)
     - model
     - 176.4
     - 155.1
     - 208.7
   * -
     - transistors, .noise
     - 176.3
     - 155.0
     - 208.6
   * - HD3 at f0, 100 mVpp (dBc)
     - model
     - -58.0
     - -54.1
     - -62.7
   * -
     - transistors, hd3 bench
     - -59.5
     - -56.7
     - -63.3

These figures come from the model and hd3 benches of the clean-clone sign-off run at
commit 8b6aa08, the transistors' f0, Q and noise from the model bench's own AC and
noise run of the whole filter.

Test mode
~~~~~~~~~

.. include:: model_corners.rst

The first table gives the amplitude, f_osc/f0 and both terms of d at nominal code,
the second the constant part by source. The model's f_osc/f0 is within 0.18 % of the
transistors' at every corner and crossing, and its amplitude within 1.3 %. The
describing function alone reads f_osc/f0 0.03 to 0.10 points higher, because it
leaves out the harmonics and reads the amplitude 0.5 to 0.8 mV lower.

Nearly all of d is the compression of Gm3 and Gm4. The constant part is 0.27 to 0.36
% at every corner and crossing, a spread of 0.09 points. About half of it is the
powered ngm's capacitance on node 1, a sixth the powered comparator, and the rest
the harmonics and the separation of the loop's frequency from the AC peak by node
2's loss and the excess phase. A constant of about 1.2 points, which a fit of one
constant and one (A gm/Id)^2 term across the three corners suggests, does not appear
in the model, which meets the transistors to 0.18 %. The compression carries the
rest of d, and its amplitude law is what moves the count between the corners.

With the table at the centre of the three corners, the model's ratio at nominal code
is 0.9326 (tt), 0.9176 (ss) and 0.9501 (ff) against the table's 0.93383 (k_osc =
1.07086), so the count error that the model predicts is 1.74 % low at the slow
corner and 1.74 % high at the fast one (make oscillator-table). The trim bench
reads 0.42 (tt), 1.19 (ss) and 1.24 (ff) % on the same design (signoff sim
signoff/orcbiquad.toml trim), within one count of the model's figures.

The model bench took 3.3 to 3.9 minutes a corner in that run, with three runs side
by side on a shared machine, and the whole target about 24 minutes.
