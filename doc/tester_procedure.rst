Tester procedure
================

The tester reads the centre frequency of each part as a count and chooses the
tuning code from it, with no AC sweep. The procedure is coded in
model/orcbiquad/tester.py and covered by tests/test_tester.py.

Steps
-----

1. Power the part, hold rst_n high and apply a 1 MHz clk_ref.
2. Set tune3 and tune4 to the nominal 0011 (six and six units).
3. Raise test_en and wait for count_valid. The run takes 94 clk_ref cycles at most
   (two to synchronise test_en, 20 to the gate, 64 in the gate, and up to eight
   for the gate's return), so 100 us is enough.
4. Reject the part if osc_fail is set.
5. Reject the part if the count lies outside 77 to 207 (see below).
6. Convert the count to the centre frequency at the code of the run:
   f0 = count / (64 us x r), with r the model's ratio at that code.
7. Choose the unit counts n3 and n4 from 4 to 8 whose ideal ratio sqrt(n3 n4)/6
   brings f0 x sqrt(n3 n4)/6 closest to 2.0 MHz. Among equal ratios the pair whose
   counts differ least is taken. The pins are the thermometer code of n - 4 ones
   from bit 0.
8. Drop test_en. The oscillator stops at once, and the filter runs at the chosen
   code.

Oscillator ratio
----------------

The oscillation runs below the AC centre frequency, because Gm3 and Gm4 compress at
its amplitude of about 100 mV. The filter model gives the ratio r = f_osc/f0 at
every code at tt_027C_1v80. The ratio is one fixed table for every part and corner,
generated from the model into model/orcbiquad/oscillator_table.py and never fitted
to a count. At the nominal code r is 0.9397, so k_osc = 1/r = 1.06417. r falls as
n3 grows (0.912 at (8, 4), 0.955 at (4, 8)), because Gm4 then sees a larger swing at
node 2. A count taken at a code other than nominal is converted with that code's r,
which a later on-chip search will need.

.. list-table::
   :header-rows: 1

   * - n3 \\ n4
     - 4
     - 5
     - 6
     - 7
     - 8
   * - 4
     - 0.94595
     - 0.95016
     - 0.95267
     - 0.95423
     - 0.95518
   * - 5
     - 0.93826
     - 0.94339
     - 0.94642
     - 0.94825
     - 0.94933
   * - 6
     - 0.93007
     - 0.93615
     - 0.93970
     - 0.94180
     - 0.94301
   * - 7
     - 0.92143
     - 0.92847
     - 0.93253
     - 0.93490
     - 0.93621
   * - 8
     - 0.91239
     - 0.92038
     - 0.92495
     - 0.92757
     - 0.92897

Count window
------------

With r at the nominal code, a part can be tuned to within 15 percent of 2.0 MHz
(1.7 to 2.3 MHz) if its nominal-code centre frequency lies between 1.275 MHz and
3.45 MHz, that is, for counts of 77 to 207. The counts expected at the three corners
are given below, from the trim bench of `signoff run signoff/orcbiquad.toml` (Gm3
and Gm4 extracted), beside the count that the AC f0 of the same run and the model's
r predict.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count (trim bench)
     - AC f0 x r x 64 us
     - AC f0 at nominal code
     - Count error with r
     - Chosen code
   * - tt_027C_1v80
     - 119
     - 119.7
     - 1.990 MHz
     - 0.56 %
     - (6, 6), 1.990 MHz
   * - ss_n40C_1v62
     - 101
     - 103.0
     - 1.712 MHz
     - 1.92 %
     - (7, 7), 1.998 MHz
   * - ff_125C_1v98
     - 143
     - 141.1
     - 2.346 MHz
     - 1.40 %
     - (5, 5), 1.954 MHz

One count is 0.8 percent of the nominal frequency. Mismatch moves the untrimmed
centre frequency by 1.1 to 1.5 percent (one sigma over ten samples of the ac bench
at each corner), and mean less three sigma at ss_n40C_1v62 is 1.504 MHz, inside the
window from which the trim reaches 1.7 to 2.3 MHz (doc/mismatch.rst).

osc_fail
--------

osc_fail with count_valid means that the run saw no complete count: the comparator
never toggled, or the oscillation stopped inside the gate so that the returned gate
never fell. The count then reads zero. Such a part is rejected.
