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
5. Reject the part if the count lies outside the count window (see below).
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
its amplitude, which rises from about 93 mV at ss_n40C_1v62 to about 118 mV at
ff_125C_1v98. The filter model gives the ratio r = f_osc/f0 at
every code at tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98, and the table holds at
each code the midpoint of the least and greatest of the three, so that the error of
one fixed ratio falls evenly on the slow and the fast corner. The ratio is one fixed
table for every part and corner, generated from the model into
model/orcbiquad/oscillator_table.py and never fitted to a count. At the nominal code
r is 0.93383 (the model gives 0.91757 at ss_n40C_1v62, 0.93260 at tt_027C_1v80 and
0.95009 at ff_125C_1v98), so k_osc = 1/r = 1.07086. r falls as n3 grows (0.904 at
(8, 4), 0.950 at (4, 8)), because Gm4 then sees a larger swing at node 2.
A count taken at a code other than nominal is converted with that code's r, as the
trim bench does for the test-mode frequency after the on-chip search has switched
the arrays.

.. include:: tester_ratio.rst

Count window
------------

A part can be tuned into 1.7 to 2.3 MHz only if its untrimmed centre frequency at
the nominal code lies inside the range of the f0_coverage row. The count window is
that range times r at the nominal code and the 64 us gate, with both ends rounded
inward, so that every count inside it converts to a tunable centre frequency.
count_window in model/orcbiquad/tester.py computes it from the range and the
oscillator table, and f0_from_count rejects a nominal-code count outside it or a
count that is not a whole number. The window therefore moves with the table when the
table is regenerated. doc/tester_tables.py prints it for the present table:

.. include:: tester_window.rst

The counts at the three corners are given below, from the trim bench on the present
design (`signoff sim signoff/orcbiquad.toml trim --corner CORNER --samples 0`, Gm3
and Gm4 extracted, the other blocks from their schematics), beside the count that the
AC f0 of the same run and r predict.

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
     - 119.5
     - 1.9995 MHz
     - 0.42 %
     - (6, 6), 1.9995 MHz
   * - ss_n40C_1v62
     - 93
     - 94.1
     - 1.5749 MHz
     - 1.19 %
     - (8, 7), 1.9642 MHz
   * - ff_125C_1v98
     - 156
     - 154.1
     - 2.5782 MHz
     - 1.24 %
     - (5, 4), 1.9219 MHz

One count is 0.8 percent of the nominal frequency. Mismatch moves the untrimmed
centre frequency by 1.1 to 1.5 percent (one sigma over ten samples of the ac bench
at each corner), and mean less three sigma at ss_n40C_1v62 is 1.504 MHz, inside the
window from which the trim reaches 1.7 to 2.3 MHz (doc/mismatch.rst).

Counts with mismatch
--------------------

`make trim-mismatch` runs the trim bench with five mismatch samples at
ss_n40C_1v62, ff_125C_1v98 and ff_125C_1v62 (benches/trim_mismatch.toml, Gm3 and Gm4
extracted, the other blocks from their schematics), with the present table (k_osc =
1.07086 at the nominal code). The targets are a count error of at most 4 percent in
every sample, a count inside the window and f0 at the chosen code within 1.8 to 2.2
MHz. Every count lies inside the window of 77 to 206, and every chosen code puts f0
within 1.915 to 2.087 MHz.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Count
     - AC f0 at nominal code
     - Count error
     - Chosen code, f0 there
   * - ss_n40C_1v62, 1
     - 88
     - 1.5448 MHz
     - 4.68 %
     - (8, 8), 2.060 MHz
   * - ss_n40C_1v62, 2
     - 96
     - 1.5947 MHz
     - 0.73 %
     - (8, 7), 1.986 MHz
   * - ss_n40C_1v62, 3
     - 93
     - 1.5776 MHz
     - 1.36 %
     - (8, 7), 1.960 MHz
   * - ss_n40C_1v62, 4
     - 96
     - 1.6024 MHz
     - 0.24 %
     - (8, 7), 1.999 MHz
   * - ss_n40C_1v62, 5
     - 92
     - 1.5648 MHz
     - 1.63 %
     - (8, 8), 2.087 MHz
   * - ff_125C_1v98, 1
     - 152
     - 2.5291 MHz
     - 0.56 %
     - (6, 4), 2.064 MHz
   * - ff_125C_1v98, 2
     - 160
     - 2.6039 MHz
     - 2.81 %
     - (5, 4), 1.938 MHz
   * - ff_125C_1v98, 3
     - 156
     - 2.5712 MHz
     - 1.52 %
     - (5, 4), 1.915 MHz
   * - ff_125C_1v98, 4
     - 160
     - 2.6069 MHz
     - 2.69 %
     - (5, 4), 1.946 MHz
   * - ff_125C_1v98, 5
     - 157
     - 2.5749 MHz
     - 2.02 %
     - (5, 4), 1.918 MHz
   * - ff_125C_1v62, 1
     - 118
     - 1.9805 MHz
     - 0.31 %
     - (6, 6), 1.980 MHz
   * - ff_125C_1v62, 2
     - 125
     - 2.0412 MHz
     - 2.46 %
     - (8, 4), 1.921 MHz
   * - ff_125C_1v62, 3
     - 123
     - 2.0148 MHz
     - 2.15 %
     - (7, 5), 1.986 MHz
   * - ff_125C_1v62, 4
     - 125
     - 2.0404 MHz
     - 2.51 %
     - (8, 4), 1.924 MHz
   * - ff_125C_1v62, 5
     - 123
     - 2.0143 MHz
     - 2.17 %
     - (7, 5), 1.988 MHz

The count error follows the oscillation amplitude within a corner. Sample 1 has the
highest amplitude at every corner (109.8 mV at ss_n40C_1v62 against 93.2 mV
nominal, `make osc-mismatch`) and the greatest compression below the AC f0. Its
count therefore comes closest to the table at the fast corners, where counts read
high, and reads 4.68 percent low at ss_n40C_1v62, the one figure above the 4
percent target. That sample stands in signoff/pending. The amplitude spread comes from the
ngm's ratio to gm2, which spreads by 1.82 (tt_027C_1v80) and 2.41 (ss_n40C_1v62)
percent sigma over 40 samples of the ngm_ratio deck (`signoff sim
benches/blocks/blocks.toml ngm_ratio --samples 40 --schematic`), gm2 alone by 1.64
and 2.17 percent, and near a ratio of 1.2 the amplitude moves about 4.8 times as fast as the
ratio.

Three attempts on this target are recorded. In the third the tail mirror's share of
the ratio's spread fell from 0.76 to 0.63 percent sigma, but the ratio's own spread
moved only from 1.82 to 1.74 percent (40 samples of the ngm_ratio deck at
tt_027C_1v80), because gm2's two units carry 1.5 to 1.6 percent of it, and the
ngm reference then settled in 9.02 us at the crossing ff_125C_1v62 against the 10 us
of its row (7.06 us before), since the reference's PMOS line drives a third more
gate. Mismatch is drawn device by device in netlist order, so the added fingers
changed the draws of every ngm and comparator device after them, and sample 1 of
that run is not the same part as sample 1 above. Its 3.60 percent therefore does
not show a gain from the change, and the design of attempt 2 stands.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Worst count error over five samples at ss_n40C_1v62
   * - 1
     - Matched bias, ngm tail mirrored from vbn, k_osc 1.07518 from the typical
       corner alone
     - 5.59 percent (sample 5)
   * - 2
     - Cascoded ngm reference, tail diode with l=2 columns for an amplitude that
       rises with temperature, table at the centre of the model's three corners
       (k_osc 1.07086)
     - 4.68 percent (sample 1)
   * - 3
     - Attempt 2 with the ngm's tail diode doubled at the same current density (twelve
       columns of the tail finger and four of l=2 fingers, fed by two reference
       copies), to cut the tail mirror's share of the ratio's spread. Not adopted.
     - 3.60 percent (sample 1), on draws that are not those of attempt 2

On-chip search
--------------

A part can also choose and hold its own code (doc/datasheet.rst, "On-chip code
search"). The search takes the same choice at the nominal code from the same table,
but it applies no window: a count below the window gets (8, 8), one above it (4, 4),
and a count of zero counts as a failed run. The tester's own steps are therefore the
ones that screen a part, and they suit a system that stores the code and drives it
on tune3 and tune4. The search suits a system that keeps no code of its own. It needs
tune3 and tune4 held at the nominal 0011, so that the rise and fall of search_sel
switch no unit. search_en is raised before test_en, and test_en is dropped once
code_valid rises. The held code survives pd and test_en low, so a duty-cycled
receiver searches once after reset, and only rst_n clears it and returns the arrays
to the pins.

osc_fail
--------

osc_fail with count_valid means that the run saw no complete count: the comparator
never toggled, or the oscillation stopped inside the gate so that the returned gate
never fell. The count then reads zero. Such a part is rejected.
