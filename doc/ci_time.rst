CI time
=======

The CI run (``make test``) runs the logic testbench and the unit tests, then ``signoff
run`` on signoff/orcbiquad.toml and signoff/gm_integrator.toml. Every row runs its
bench at the three corners, a row with samples runs its bench once for each sample,
and a planted fault reruns its row at each corner of that row. The project's budget
is 180 CPU-minutes in all and 30 minutes on 8 cores, so that the same run also lands
within 120 minutes on 2 cores.

The figures below are user plus system CPU seconds from ``/usr/bin/time``, which
counts ngspice and every other child of ``signoff sim``, including signoff's
extraction of the drawn array. The machine was shared with other jobs during these
runs, which raises CPU time as well as wall time. The osc bench at tt_027C_1v80, for
example, took 294.2 s in one run and 243.1 s a run over six runs with mismatch
samples, so a difference of up to a fifth between two runs can come from the load.
Gm3 and Gm4 are extracted in every run.

Solver and operating points
---------------------------

Three changes to the benches brought the CI run within its budget. None touches a
circuit.

- KLU. Every deck but the three with a noise analysis (noise, and the model
  bench's ac and unit decks) sets ``.option klu`` in place of ngspice's default
  sparse solver; ngspice runs no noise analysis with KLU. On the osc deck at
  tt_027C_1v80, run alone with ngspice beside a copy with the default solver, both
  took about 27600 Newton iterations over about 7160 time points, and the matrix
  load, factor and solve times went from 235.7, 79.6 and 36.5 s to 204.7, 25.1 and
  7.4 s (385.6 s to 273.1 s in all). On an operating point of the whole filter
  they went from 6.6, 2.3 and 1.2 s to 4.2, 0.6 and 0.2 s.
- Nodesets. Direct Newton does not converge on the whole filter from ngspice's
  own start, so every operating point went through about 1030 iterations of
  dynamic gmin stepping. The bias core alone does not converge directly either,
  and with its vbp servo it needs true gmin stepping. benches/harness/nodesets.spice
  holds the operating point at nominal code of every node of the schematic cells
  and of the top level (263 nodes) at the three corners, picked by the supply, and
  is written by benches/nodesets.py from a run of benches/nodesets.toml (``make
  nodesets``). Nodes of Gm3 and Gm4 are left out, since their names follow the
  extraction, and so are those of tune_mux, whose digital nodes sit at a rail. From the nodesets Newton converges in 14 to 23 iterations at the three
  corners, in two mismatch samples at ss_n40C_1v62 and ff_125C_1v98 and at four and
  four units, to the same solution. Eighteen nodes (the bias core, the servo, the
  cmfb amplifiers and the signal nodes) were enough at tt_027C_1v80 but not at the
  outer corners; with the outer corners' own values at those eighteen, Newton
  converged at ff_125C_1v98 but not at ss_n40C_1v62 or in a mismatch sample at
  ff_125C_1v98.
  ngspice releases nodesets once Newton has converged on them, so the operating
  point is the circuit's own. The powerup and bias benches start from a supply ramp
  and use none, and the cmfb and sense decks, whose extra blocks have no nodesets,
  still go through gmin stepping. The model bench's loads and ngm decks, which hold
  blocks of their own, use none either (doc/failures.rst, "Nodesets in a deck with
  blocks of its own"). At the crossings of benches/crossings.toml the ac and tune
  decks converged directly at three and went through gmin stepping at every
  operating point at ff_125C_1v62, whose supply picks the slow corner's values;
  their figures are those of commit 55df8b0 within 1.7e-4 of their values (the
  common-mode errors) and 1.4e-5 (f0, tune).
- The ac deck keeps the operating point of each of its three ac analyses
  (``.option keepopinfo``, plots op1 to op3) and reads the common modes from them, in
  place of a separate operating point before each analysis. The hd3 deck lets the
  tone settle for 5 us in place of 10 us: the response settles with 2Q/w0, 0.48 us at
  tt_027C_1v80 and 0.61 us at ss_n40C_1v62, and hd3 moved from -59.4625 to -59.4672
  dBc.

Each bench at tt_027C_1v80, before (commit 55df8b0) and after, with ``signoff sim
signoff/orcbiquad.toml BENCHES --corner tt_027C_1v80 --samples 0 -j 5`` (cmfb,
powerup and bias with ``-j 3``, both sets side by side), from the times of the files
in each run folder. The nine benches of the first set took 34.1 CPU-minutes before
and 15.5 after (user time of the whole command).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Before (s)
     - After (s)
   * - trim
     - 3
     - 613
     - 325
   * - osc
     - 8
     - 399
     - 221
   * - hd3
     - 3
     - 337
     - 135
   * - tune
     - 3
     - 304
     - 47
   * - model
     - 6 (3 corners, fault q_loading at 3)
     - 265
     - 157
   * - powerup
     - 3
     - 206
     - 139
   * - cmfb
     - 3
     - 129
     - 94
   * - ac
     - 33 (3 corners, 10 samples at each)
     - 73
     - 12
   * - idd
     - 11 (tt, 10 samples)
     - 40
     - 20
   * - sense
     - 3
     - 23
     - 22
   * - noise
     - 3
     - 19
     - 7
   * - bias (both ramps)
     - 3
     - 9
     - 7

Every figure that these runs print at tt_027C_1v80 is the one of the clean-clone run
of 55df8b0 to its printed digits, or within rounding where the last digits move:
the common-mode errors of the ac bench by 1.5e-5 of their value (9 nV), the osc
amplitude by 0.004 mV and its frequency by 1e-5, the count error from 0.4194 to
0.4193 %, the model's f0 error from 0.000902 to 0.000918 %, the output offset (below 1
nV) by 1 %, and the powerup bench's common-mode error, a transient from the supply
ramp, from 14.918 to 14.885 mV. The ac bench at ss_n40C_1v62 and ff_125C_1v98 with
three samples each converged without gmin stepping and reads the figures of that
run within 2e-4 of their values (peak gain within 2e-5 dB), and the drawn array's
gm_ratio is unchanged at the three corners.

The subcircuit and parameter expansion takes 3.1 s a deck (``rusage all``, osc deck)
and 4.2 s in a mismatch sample of the ac deck. The 35.3 s recorded under "Clean-clone
run with the matched ngm" below could not be reproduced on the same decks and is
withdrawn; the operating points, not the expansion, were the cost of each deck.

Bench times
-----------

One run of each bench at tt_027C_1v80, ``signoff sim signoff/orcbiquad.toml BENCH
--corner tt_027C_1v80 --samples 0`` (gm_ratio from signoff/gm_integrator.toml). The
logic and flow benches have no corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - CPU before (s)
     - CPU after (s)
     - Wall before (s)
     - Wall after (s)
   * - trim
     - 3
     - 1031.8
     - 489.7
     - 1058.4
     - 500.3
   * - osc
     - 8 (3 corners, 5 samples)
     - 408.3
     - 294.2
     - 430.2
     - 300.2
   * - hd3
     - 3
     - 266.1
     - 242.9
     - 276.4
     - 250.3
   * - tune
     - 3
     - 234.4
     - 141.0
     - 241.2
     - 140.7
   * - flow
     - 1
     - 206.0
     - not rerun
     - 169.5
     - not rerun
   * - model
     - 6 (3 corners, fault q_loading at 3)
     - 127.3
     - 95.9
     - 127.9
     - 96.8
   * - cmfb
     - 3
     - 114.4
     - 87.8
     - 124.8
     - 88.7
   * - idd
     - 11 (tt, 10 samples)
     - 87.3
     - 78.1
     - 90.9
     - 80.1
   * - powerup
     - 3
     - 63.1
     - 44.6
     - 66.1
     - 44.9
   * - ac
     - 4 (3 corners, fault f0_typical)
     - 53.3
     - 42.3
     - 54.3
     - 42.4
   * - sense
     - 3
     - 15.8
     - 14.0
     - 17.0
     - 14.1
   * - noise
     - 3
     - 14.4
     - 12.8
     - 15.8
     - 12.4
   * - bias (both ramps)
     - 3
     - 10.0
     - 8.9
     - 9.3
     - 7.3
   * - gm_ratio
     - 3
     - 4.2
     - 4.2
     - 4.6
     - 4.1
   * - logic
     - 2 (bench, fault logic_bench)
     - 3.9
     - not rerun
     - 4.4
     - not rerun

The osc bench took 352.0 s before and 273.7 s after at ss_n40C_1v62, and 425.5 s
before and 318.8 s after at ff_125C_1v98. The trim bench took 872.4 s before and
473.9 s after at ss_n40C_1v62, and 500.1 s after at ff_125C_1v98.

Count transient
---------------

The trim bench counts the comparator's edges in a transient of the whole filter with
the logic in d_cosim. Its time went as follows at tt_027C_1v80, from ngspice's
``rusage all``: 4213 circuit equations, 24234 time points of which 4653 were rejected,
and 99760 Newton iterations (4.1 a point) in 1030 s of transient analysis. Device
load took 62 percent of that, LU factorisation 21 percent, the solve 8 percent and
the truncation-error check 3 percent. XSPICE devices make ngspice lower trtol from 7
to 1 ("Reducing trtol to 1 for xspice 'A' devices" in the log), so the step was held
by the truncation error near 5 ns and never reached the 10 ns maximum step. This is
why a maximum step of 20 ns did not change the time.

``set xtrtol=7`` restores the analog default. The run then takes 71 percent of its
points at the 10 ns maximum step (87 of the 100 us), and 2214 points lie within 5 ns
of one of the 352 comparator and 200 clk_ref crossings. Each setting was run at
tt_027C_1v80 on the same netlist.

.. list-table::
   :header-rows: 1

   * - trtol
     - Maximum step
     - End
     - Accepted points
     - Rejected points
     - Iterations
     - Analysis (s)
     - Comparator frequency
     - Count
   * - 1
     - 10 ns
     - 100 us
     - 19581
     - 4653
     - 99760
     - 1038
     - 1.8573 MHz (osc bench)
     - 119
   * - 7
     - 10 ns
     - 100 us
     - 12298
     - 607
     - 47643
     - 539
     - 1.8571 MHz
     - 119
   * - 7
     - 20 ns
     - 100 us
     - 7551
     - 604
     - 33400
     - 409
     - 1.8524 MHz
     - 118
   * - 7
     - 10 ns
     - 92.5 us
     - 11383
     - 557
     - 43986
     - 474
     - not saved
     - 119

The comparator frequency is taken from its rising edges between 24 and 88 us. At
20 ns the trapezoidal steps lower the oscillation frequency by 0.25 percent and the
count falls to 118, so the maximum step stays at 10 ns. At 10 ns and trtol 7 the
frequency moves by 0.01 percent, and the count stays at 119. The first row is the
trim bench as it was, with every vector kept and ``rusage all`` added to its deck.
The second and third are its count deck run alone with ngspice, saving only the
vectors that it reads, and the last is the trim bench as it is now.

The deck also stops 0.5 us after count_valid rises instead of at 100 us. count_valid
and the count bits change on the same clock edge, about 92 us after the start for a
valid count and at 96 us for osc_fail, and a run in which count_valid never rises
still lasts the whole 100 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count before
     - Count after
     - count_error after
     - f0_trimmed after
   * - tt_027C_1v80
     - 119
     - 119
     - 0.5564 %
     - 1.990 MHz
   * - ss_n40C_1v62
     - 101
     - 101
     - 1.915 %
     - 1.997 MHz
   * - ff_125C_1v98
     - 143
     - 143
     - 1.395 %
     - 1.954 MHz

The counts before are those of the sign-off run in doc/tester_procedure.rst. The
trim bench as it was gave the same count, count_error and f0_trimmed at
tt_027C_1v80 and ss_n40C_1v62 in this session, and count_valid was 1 with osc_fail
0 in every run.

Osc run length
--------------

The osc bench raises test_en at 2.3 us and now drops it at 30 us (40 us before), and
the transient ends at 33 us (46 us before). Start-up must come within 20 us of test
enable, and the start-up measurement needs eight steady comparator periods after it,
which ends by 28.2 us at the slowest oscillation seen (1.37 MHz, in a mismatch
sample at tt_027C_1v80). The
amplitude is read over the last four periods before the exit, and the common-mode
excursion from test enable to the end of the run, which covers entry, preset release
and exit. The common modes settle within 2 us of the exit at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude, exit at 40 us
     - Amplitude, exit at 30 us
     - Start-up, both runs
     - Common-mode excursion, both runs
   * - tt_027C_1v80
     - 105.272 mV
     - 105.270 mV
     - 9.161 us
     - 8.899 mV
   * - ss_n40C_1v62
     - 97.426 mV
     - 97.422 mV
     - 7.710 us
     - 6.768 mV
   * - ff_125C_1v98
     - 106.599 mV
     - 106.635 mV
     - 4.068 us
     - 8.657 mV

The amplitude read over four periods ending at 26, 28 and 30 us of the 46 us runs was
105.260, 105.263 and 105.270 mV at tt_027C_1v80, 97.422, 97.416 and 97.422 mV at
ss_n40C_1v62 and 106.567, 106.595 and 106.635 mV at ff_125C_1v98, where the
oscillation grows slowest. 

Five mismatch samples at tt_027C_1v80 read start-up 7.404 to 12.473 us and
amplitude 100.68 to 117.68 mV with the exit at 30 us, against 7.404 to 12.47 us and
100.8 to 117.6 mV in the 46 us runs of the sign-off run (doc/datasheet_tables.rst).
The two samples that start last (12.47 and 11.74 us) still grow where the amplitude
is read. The first, which oscillates at 1.37 MHz, read 99.99, 100.50 and 100.68 mV
over four periods ending at 26, 28 and 30 us, about 0.1 mV under its settled value,
and the second 102.07, 102.21 and 102.24 mV.

The osc bench keeps the trtol of 1 that XSPICE sets. At trtol 7 it took 139.5 s in
place of 294.2 s at tt_027C_1v80, but start-up read 10.19 us in place of 9.16 us and
the common-mode excursion 9.12 mV in place of 8.90 mV, because the growth of the
oscillation from the preset follows the integration error. The count, which needs
only the mean frequency over 64 us, does not.

Saved vectors
-------------

Every deck of the sign-off run saves only the vectors that it reads (.save ahead of
.control), and the decks of the model bench do the same. Device quantities read
through @ name (the idle ngm current, the ngm tail) are read from the device and need
no save. A noise analysis that keeps none of its own vectors stops with "no data
saved", so the noise decks save onoise_spectrum and onoise_total. Every figure that
the benches print at tt_027C_1v80 is the same with and without the saves, to the
printed digits. The saves alone took the tune bench from 234.4 to 184.4 s, cmfb
from 114.4 to 87.8 s, powerup from 63.1 to 44.6 s and the model bench from 127.3 to
95.9 s, although part of that can be the changing load of the machine.

Tune sweep
----------

The tune bench sweeps 0.6 to 6 MHz in place of 0.2 to 20 MHz, at the same 200
points a decade and starting on a point of the old sweep, so that the points near
every f0 are those of the full sweep. f0 lies between 1.17 MHz (four and four units,
ss_n40C_1v62) and 3.13 MHz (eight and eight units, ff_125C_1v98). All 26 frequencies
and the four figures at tt_027C_1v80 are unchanged, and the bench takes 141.0 s.
At ss_n40C_1v62 and ff_125C_1v98 it reads 0.6669, 1.3334 and 11.78 percent, and
0.6666, 1.3340 and 11.79 percent (tune_low, tune_high, tune_step), as in the sign-off
run of README.md, in 159.7 and 163.3 s.

Whole run
---------

The number of runs of each bench follows from the rows of signoff/orcbiquad.toml and
its limits: the three corners for every row, ten idd samples for output_offset, five
osc samples, both supply ramps inside each bias run, and the planted faults, which
rerun f0_typical (ac at tt_027C_1v80), q_loading (model at the three corners) and
logic_bench. Rows on the same bench, corner and sample are taken to share one run.
The runs at ss_n40C_1v62 and ff_125C_1v98 are counted at their tt_027C_1v80 time,
except those of osc, of trim (ff_125C_1v98 before the change excepted) and of tune
after the change, which were measured. Before the changes the bench runs sum to
175 CPU-minutes, close to the
180 CPU-minutes summed over the run folders of a CI run, which also holds DRC, LVS
and extraction of the drawn array, its planted layout fault and the unit tests.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Before (CPU-min)
     - After (CPU-min)
   * - trim
     - 3
     - 48.9
     - 24.4
   * - osc, corners
     - 3
     - 19.8
     - 14.8
   * - osc, samples
     - 5
     - 34.0
     - 20.3
   * - idd
     - 11
     - 16.0
     - 14.3
   * - hd3
     - 3
     - 13.3
     - 12.1
   * - model
     - 6
     - 12.7
     - 9.6
   * - tune
     - 3
     - 11.7
     - 7.7
   * - cmfb
     - 3
     - 5.7
     - 4.4
   * - ac
     - 4
     - 3.5
     - 2.8
   * - flow
     - 1
     - 3.4
     - 3.4
   * - powerup
     - 3
     - 3.2
     - 2.2
   * - sense
     - 3
     - 0.8
     - 0.7
   * - noise
     - 3
     - 0.7
     - 0.6
   * - bias
     - 3
     - 0.5
     - 0.4
   * - gm_ratio
     - 3
     - 0.2
     - 0.2
   * - logic
     - 2
     - 0.1
     - 0.1
   * - total
     - 59
     - 174.7
     - 118.2

The osc samples are counted at 243.1 s a run, the mean of the six runs of
``signoff sim signoff/orcbiquad.toml osc --corner tt_027C_1v80 --samples 5 -j 1``.
The single run at tt_027C_1v80 took 294.2 s, which shows the spread that the load
gives, and at that time a run the total is 122.4 CPU-minutes. Ten mismatch samples of
the ac bench at the three corners would add 30 runs of about 42 s, 21 CPU-minutes at
its present length. The longest single run is now the count transient of the trim
bench, about 8 minutes, against 17 minutes before. At the 1.5 times slowdown of runs
in parallel, 118 to 122 CPU-minutes give about 22 to 23 minutes on 8 cores, and on 2
cores about 60 to 90 minutes depending on that slowdown. These wall times are
estimates, since no whole run was made.

Clean-clone run with the matched bias
-------------------------------------

``bash .ci/run`` on a clean clone with an empty HOME, after the matched bias core,
the ngm's own tail reference, the cmfb integrator and the ten-sample ac rows, took
2014 s on 8 cores and 12863 s of CPU (about 214 CPU-minutes), from ``/usr/bin/time``
around the whole run. Both configurations ended in SIGNOFF PASS. That is over the
budget of 30 minutes and 180 CPU-minutes. The sums of the run folders' spans, which
include the slowdown of eight runs at once, are below in seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of spans (s)
   * - osc
     - 8
     - 3026
   * - ac
     - 33
     - 2627
   * - trim
     - 3
     - 2037
   * - hd3
     - 3
     - 1018
   * - tune
     - 3
     - 954
   * - powerup
     - 3
     - 658
   * - model
     - 3
     - 629
   * - idd
     - 11
     - 463
   * - cmfb
     - 3
     - 435

The three rows on the ac bench with samples share one set of ten samples at each
corner (33 runs in all). The longest single runs were trim at ff_125C_1v98 (728 s),
tt_027C_1v80 (676 s) and ss_n40C_1v62 (633 s), powerup at tt_027C_1v80 (486 s) and osc
at ff_125C_1v98 (456 s). Against the estimate above, the ngm's reference and
mirror (about 200 devices in every whole-filter deck) and the integrators' slow
nodes lengthen every transient, and the powerup deck now spends most of its run in
the common modes' recovery from the latch at power-up. The idd deck was moved to
start from the operating point, which cut it from 567 s to about 50 s a run.

Clean-clone run with the matched ngm
------------------------------------

``bash .ci/run`` on a clean clone at commit 8b6aa08, with an empty HOME and 8 cores,
ended in SIGNOFF PASS for both configurations, 33 of 33 rows and three of three
faults, in 2241 s of wall time (37.4 minutes) and 13705 s of user and system CPU
(228 CPU-minutes). Both exceed the budget of 30 minutes and 180 CPU-minutes. The five
longest runs were the trim bench at ff_125C_1v98 (725 s), tt_027C_1v80 (666 s) and
ss_n40C_1v62 (638 s), and the osc bench at ff_125C_1v98 (500 s) and tt_027C_1v80
(445 s), each read from the times of the files in its run folder while eight runs
shared the machine. The planted faults ran after the rows. The one on the sense
segments reran the model bench at tt_027C_1v80 and ss_n40C_1v62 side by side and then
at ff_125C_1v98, 277 to 324 s each, which took the last 579 s of the run.

.. list-table:: CPU by bench in that run, from the run folders' file times (the
   drawn array's own configuration and the unit tests are not counted)
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - osc
     - 8
     - 54.3
   * - ac
     - 33
     - 51.3
   * - trim
     - 3
     - 33.8
   * - hd3
     - 3
     - 17.7
   * - tune
     - 3
     - 13.9
   * - model
     - 3
     - 12.9
   * - fault reruns (model at three corners, ac, logic)
     - 5
     - 16.4
   * - idd, powerup, cmfb, flow, sense, noise, bias, logic
     - 31
     - 27.6

The machine of this run is slower than the one behind the earlier figures of this
document. On it, with four runs side by side, the ac bench at tt_027C_1v80 took
84.6 s CPU on the design of commit 1361324 and 85.5 s on the present one, against
42.3 s in the table above, and the osc bench took 385.7 s and 437.3 s against 294.2
s. The present design therefore costs about 13 percent more in the osc bench, from
the cmfb's gain limit and the cascoded ngm reference, and about the same in the ac
bench. The model bench took 300.9 s CPU at tt_027C_1v80 with one to three other runs
beside it (95.9 s before the test-mode model was solved in time, on the faster
machine), because it now runs five
decks, each read over 0.8 to 4 MHz, and a large-signal ramp of the ngm.

Two costs dominate every run. ngspice spends 35.3 s of each deck on subcircuit and
parameter expansion of the 1173 device instances of the filter (``rusage all`` on
the ac deck, 36.1 s in all before any analysis), and each operating point of the
whole filter needs dynamic gmin stepping, about 1030 Newton iterations and 6 to 9 s,
because direct Newton does not converge within 1000 iterations. The ac deck holds six
operating points, the model bench thirteen. Merging the model bench's five decks
into one would save four expansions but make each of its operating points and
sweeps about twice as costly, a saving of about 50 s a run by that count, and was
not done.

Clean-clone run with KLU and nodesets
-------------------------------------

``bash .ci/run`` on a clean clone at commit 7110825, with an empty HOME and 8 cores,
ended in SIGNOFF PASS for both configurations, 33 of 33 rows and three of three
faults, and 79 unit tests passed, in 1150.8 s of wall time (19.2 minutes) and 7082.6
s of user and system CPU (118 CPU-minutes), within the budget of 30 minutes and 180
CPU-minutes. The rows took 857 s and the planted faults the last 255 s. The five
longest runs were the trim bench at ff_125C_1v98 (503 s), tt_027C_1v80 (481 s) and
ss_n40C_1v62 (444 s), and the osc bench at ff_125C_1v98 (328 s) and in its second
mismatch sample at tt_027C_1v80 (299 s), each read from the times of the files in
its run folder while up to eight runs shared the machine. The fault on the sense
segments reran the model bench at the three corners in 109 to 144 s each.

At 118 CPU-minutes, a machine with 2 cores needs at least 59 minutes, against its
120. The first clean-clone run of these changes, at commit b14a26d, took 1085.9 s
and 109 CPU-minutes and failed on the fault reruns (doc/failures.rst, "Nodesets in
a deck with blocks of its own").

.. list-table:: Sum of the run folders' spans by bench in that run, in minutes
   (the drawn array's own configuration, the fault reruns and the unit tests are
   not counted)
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - osc
     - 8
     - 38.4
   * - trim
     - 3
     - 23.8
   * - ac
     - 33
     - 9.8
   * - hd3
     - 3
     - 9.1
   * - model
     - 3
     - 7.5
   * - powerup
     - 3
     - 5.5
   * - cmfb
     - 3
     - 5.3
   * - idd
     - 11
     - 5.0
   * - tune
     - 3
     - 3.6
   * - flow
     - 1
     - 3.1
   * - sense, noise, bias, logic
     - 13
     - 2.2

Power-down in the idd transient
-------------------------------

The power-down pulse and the wake-up run in the idd bench's own transient, which
grows from 20 to 36 us: 10 us from the operating point for the supply current and
the offset (5 to 10 us was enough, since the transient starts at its operating
point), a 4 us pulse and 22 us for the wake-up, whose slowest case reads 17.97 us.
With ``signoff sim signoff/orcbiquad.toml idd --corner tt_027C_1v80 --samples 0 -j
1`` the bench took 31.0 s before (build/runs/idd_before_tt) and 47.2 s after
(build/runs/idd_after_tt), wall time on the shared machine. The rows wake_time at
ss_n40C_1v62 and ff_125C_1v98 add two runs of the bench to the eleven at tt, so the
idd bench's share of CI grows from about 5.0 to about 10 CPU-minutes. The
clean-clone run below measured 15.3 minutes of run-folder spans for its thirteen
runs.

The transient now runs to 100 us, so that the wake-up windows are judged to 86 us
after pd falls, past the common modes' excursion after wake falls
(doc/power_down.rst, "Common modes after wake falls"). At tt_027C_1v80 the bench
took 28.6 s on commit a890347 with ``-j 1``, and 64.3 s on commit cbd5294, the
span of the tt run folder of ``signoff sim signoff/orcbiquad.toml idd --corner
tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 --samples 0 -j 3`` (61.3 s at ss and 60.2 s
at ff, three runs on 8 cores), so the thirteen runs of CI grow by about 8
CPU-minutes.

Clean-clone run with power-down and the search
----------------------------------------------

``bash .ci/run`` on a clean clone at commit 2bf143c, with an empty HOME and 8 cores,
ended in SIGNOFF PASS for both configurations, 41 of 41 rows and five of five
faults, and 93 unit tests passed, in 2035.4 s of wall time (33.9 minutes) and
11738.0 s of user and system CPU (195.6 CPU-minutes). Both are over the budget of 30
minutes and 180 CPU-minutes, by 3.9 minutes and 15.6 CPU-minutes, and a machine with
2 cores would need at least 98 minutes against its 120. The rows took 1389 s and the
planted faults the last 606 s. The five longest runs were the trim bench at
ff_125C_1v98 (640 s), tt_027C_1v80 (586 s) and ss_n40C_1v62 (584 s), the tune bench
at ss_n40C_1v62 (452 s) and the tune bench at tt_027C_1v80 (369 s), read from the
times of the files in each run folder while up to eight runs shared the machine.

The time went to four places.

- Operating points. After a change of code, the ac and tune benches' operating
  points no longer converge by Newton from the previous solution and go through
  dynamic gmin stepping, at one code step as at four, with or without the nodesets.
  The ac bench grew from 9.8 to 24.6 minutes and the tune bench from 3.6 to 18.8.
  Two mismatch samples of the ac bench at ss_n40C_1v62 fell back to the transient
  operating point at four or eight units and read common-mode errors of 94.0 and
  62.4 mV there, which no row holds (common_mode_mismatch runs at tt_027C_1v80), and
  the sense deck's operating point at ss_n40C_1v62 did as well, with a loss of
  2.83 percent against 2.81 before. The cause was not found (doc/failures.rst, "Node
  ties that stalled Newton").
- Larger netlists. The power-down devices and tune_mux's cancelling gates slow every
  transient of the whole filter: osc from 38.4 to 41.7 minutes and trim from 23.8 to
  30.2, the trim bench also running on to code_valid and 4 us beyond, and powerup
  from 5.5 to 12.5 with the wake sequence in every power-up.
- New runs. The idd bench with the wake-up at three corners and in ten samples takes
  15.3 minutes against 5.0, and the switch decks 4.5.
- Faults. The sense-segment fault's model runs took 605 s of wall time after the
  rows, against 109 to 144 s each before: its runs at ss_n40C_1v62 and
  tt_027C_1v80 started together and took 224 and 410 s, and the run at ff_125C_1v98
  started only when the first had ended.

.. list-table:: Sum of the run folders' spans by bench in that run, in minutes
   (the drawn array's own configuration, the fault reruns and the unit tests are
   not counted)
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - osc
     - 8
     - 41.7
   * - trim
     - 3
     - 30.2
   * - ac
     - 33
     - 24.6
   * - tune
     - 3
     - 18.8
   * - idd
     - 13
     - 15.3
   * - powerup
     - 3
     - 12.5
   * - model
     - 3
     - 9.9
   * - hd3
     - 3
     - 9.2
   * - cmfb
     - 3
     - 6.8
   * - switch_up, switch_down
     - 2
     - 4.5
   * - flow
     - 1
     - 3.4
   * - sense, noise, bias, logic
     - 13
     - 4.5

The CI time stands in signoff/pending until the operating points converge again
after a change of code, which would bring the ac and tune benches back near their
earlier 13 minutes, and the fault reruns run their corners side by side.


Operating points after a change of code
---------------------------------------

The operating points that went through dynamic gmin stepping after a change of
code had one cause: benches/harness/nodesets.spice held the eight units lines that
tune_mux drives at the nominal code's levels (doc/failures.rst, "Unit lines in the
nodesets"). ngspice starts every operating point from its junction start and the
nodesets, so an analysis at four and four units needed gmin stepping even as the
first of a deck, and so did a repeat of the same code. With those lines left out,
every operating point of the ac deck converges by Newton at the three corners and
in ten mismatch samples at ss_n40C_1v62 and tt_027C_1v80, where seven of nine
samples at ss_n40C_1v62 had fallen back to the transient operating point. With
``signoff sim signoff/orcbiquad.toml BENCH --corner tt_027C_1v80 --samples 0 -j 1``,
wall time on the shared machine:

.. list-table::
   :header-rows: 1

   * - Bench at tt_027C_1v80
     - Before (commit 25d2e4c)
     - After
   * - ac
     - 33.1 s
     - 13.1 s
   * - tune
     - 181.8 s
     - 69.5 s

The figures that both print are the same to the digits shown, apart from the
common-mode error at four and eight units, which moves by under 0.01 mV. Inside the
ac deck, the operating point and analysis at four and four units took 9.5 s before
and 2.4 s after (``rusage time`` around each analysis).

Clean-clone run with the units lines out of the nodesets
--------------------------------------------------------

``bash .ci/run`` on a clean clone at commit 18d8853, with an empty HOME and 8 cores,
ended in SIGNOFF PASS for both configurations, 41 of 41 rows and five of five
faults, and 93 unit tests passed, in 1172.1 s of wall time (19.5 minutes) and
6469.7 s of user and system CPU (107.8 CPU-minutes), against the budget of 30
minutes and 180 CPU-minutes. A machine with 2 cores would need at least 54 minutes
of its 120. The rows took 841 s and the planted faults 311 s. The five longest
runs were the trim bench at ff_125C_1v98 (425 s), tt_027C_1v80 (372 s) and
ss_n40C_1v62 (357 s), the powerup bench at tt_027C_1v80 (244 s) and the osc bench
in its fourth mismatch sample at tt_027C_1v80 (233 s), read from the times of the
files in each run folder while up to eight runs shared the machine. Against the run
of commit 2bf143c, the ac bench took 7.1 against 24.6 run-folder minutes and the
tune bench 3.3 against 18.8, and no operating point of the ac bench fell back to
the transient one; the other benches took less as well, since fewer runs shared
the machine at once.

.. list-table:: Sum of the run folders' spans by bench in that run, in minutes
   (the drawn array's own configuration, the fault reruns and the unit tests are
   not counted)
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes
   * - osc
     - 8
     - 29.2
   * - trim
     - 3
     - 19.2
   * - idd
     - 13
     - 10.2
   * - powerup
     - 3
     - 8.4
   * - ac
     - 33
     - 7.1
   * - hd3
     - 3
     - 6.3
   * - model
     - 3
     - 6.2
   * - cmfb
     - 3
     - 3.6
   * - tune
     - 3
     - 3.3
   * - flow
     - 1
     - 1.9
   * - switch_up, switch_down
     - 2
     - 3.3
   * - sense, noise, bias, logic
     - 13
     - 2.6

Clean-clone run with the longer wake-up watch
---------------------------------------------

``bash .ci/run`` on a clean clone at commit 9dbd7cb, with an empty HOME and 8 cores,
ended in SIGNOFF PASS for gm_integrator and SIGNOFF OPEN for orcbiquad, whose only
failing items, the row wake_time and the planted wake-delay fault, stand in
signoff/pending; 40 of 41 rows and four of five faults passed, and 93 unit tests
passed. It took 905.3 s of wall time (15.1 minutes) and 5091.1 s of user and system
CPU (84.9 CPU-minutes), against the budget of 30 minutes and 180 CPU-minutes. The
rows took 622 s and the planted faults 270 s. The five longest runs were the trim
bench at ff_125C_1v98 (266 s), tt_027C_1v80 (244 s) and ss_n40C_1v62 (234 s), the
sense-segment fault's model run at ff_125C_1v98 (191 s) and the powerup bench at
tt_027C_1v80 (184 s), read from the times of the files in each run folder. The idd
bench's thirteen runs took 15.5 run-folder minutes against 10.2 in the run of
commit 18d8853. Every other bench took less than there with no change to it (trim
12.4 against 19.2 minutes, osc 18.8 against 29.2), so this run's machine was faster,
and its totals are not a measure of the change. Every figure but wake_time equals
that run's.
