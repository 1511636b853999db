Tester procedure
================

The tester reads the centre frequency of each part as a count and chooses the
tuning code from it, with no AC sweep. The procedure is coded in
model/orcbiquad/tester.py and covered by tests/test_tester.py.

Steps
-----

1. Power the part, hold rst_n high and apply a 1 MHz clk_ref.
2. Set tune3 and tune4 to the nominal 0011 (six and six units).
3. Raise test_en and wait for count_valid, about 90 us.
4. Reject the part if osc_fail is set.
5. Scale the count to a frequency: f = k_osc x count / 64 us.
6. Choose the unit counts n3 and n4 from 4 to 8 whose ideal ratio sqrt(n3 n4)/6
   brings f x sqrt(n3 n4)/6 closest to 2.0 MHz. Among equal ratios the pair whose
   counts differ least is taken. The pins are the thermometer code of n - 4 ones
   from bit 0.
7. Drop test_en. The oscillator stops at once, and the filter runs at the chosen
   code.

k_osc corrects for the compression of Gm3 and Gm4 at the oscillation amplitude. It
is one fixed number for every part and corner, set from the model at the typical
corner. The model is not built yet, so k_osc is 1, and the count reads 6.6 percent
below the AC centre frequency at the typical corner and 4.7 to 7.8 percent over the
three corners (trim bench in signoff run signoff/orcbiquad.toml, Gm3 and Gm4
extracted). Counts of 101 (ss_n40C_1v62), 119 (tt_027C_1v80) and 143 (ff_125C_1v98)
were read at the nominal code in that run.
