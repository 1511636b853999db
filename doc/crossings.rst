Crossings
=========

The three sign-off corners pair slow devices with cold and low supply and fast
devices with hot and high supply. The crossings below pair them the other way, and
put the passives against the transistors, so that a block that depends on one
pairing shows it. Each block's shortest bench runs once at each crossing:

.. code-block:: sh

   make crossings    # signoff run benches/crossings.toml

Gm3 and Gm4 are simulated extracted from the drawn array, the other blocks from
their schematics. The figures below come from that run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Supply
     - Resistors, capacitors
   * - ss_n40C_1v62
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - ff_125C_1v62
     - ff
     - 125 C
     - 1.62 V
     - typical
   * - ss_027C_1v80_rclow
     - ss
     - 27 C
     - 1.8 V
     - low
   * - ff_027C_1v80_rchigh
     - ff
     - 27 C
     - 1.8 V
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_n40C_1v62
     - ff_125C_1v62
     - ss_027C_1v80_rclow
     - ff_027C_1v80_rchigh
   * - untrimmed f0 (ac)
     - 1.5 to 2.98 MHz
     - 1.963 MHz
     - 2.019 MHz
     - 2.474 MHz
     - 1.637 MHz
   * - static common-mode error (ac)
     - at most 10 mV
     - 3.86 mV
     - 1.94 mV
     - 1.98 mV
     - 0.97 mV
   * - common-mode margin, node 1 (cmfb)
     - at least 45 deg
     - 63.0 deg
     - 75.4 deg
     - 63.6 deg
     - 78.3 deg
   * - common-mode margin, node 2 (cmfb)
     - at least 45 deg
     - 60.9 deg
     - 66.9 deg
     - 59.1 deg
     - 71.8 deg
   * - bias settled after a 1 us ramp (bias)
     - at most 10 us
     - 4.52 us
     - 2.18 us
     - 2.17 us
     - 2.71 us
   * - unit gm over output conductance (unit_op)
     - at least 320
     - 970
     - 684
     - 871
     - 1169
   * - comparator edge errors (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ngm ratio to gm2 (ngm_ratio)
     - 1.13 to 1.61
     - 1.305
     - 1.108
     - 1.281
     - 1.255
   * - oscillation amplitude (osc)
     - 80 to 130 mV
     - 104.3 mV
     - 89.3 mV
     - 114.4 mV
     - 120.8 mV
   * - common modes 30 to 40 us after a 1 us ramp (powerup)
     - at most 50 mV
     - 15.0 mV
     - 1.4 mV
     - 19.9 mV
     - 8.4 mV
   * - largest tuning step, every code by Newton (tune)
     - at most 12 %
     - 11.78 %
     - 11.78 %
     - 11.78 %
     - 11.78 %
   * - f0 at four and four units, again after every code (tune)
     - at most 0.05 %
     - 0 %
     - 0 %
     - 0 %
     - 0 %

The rows above come from `make crossings` on the matched bias core, the ngm's own
tail reference and an earlier cmfb integrator (a one-mirror amplifier into 2.5 pF,
section "Integrator in the cmfb amplifier" of doc/failures.rst), except the powerup
row. That earlier integrator held the common modes away from vcm after the
power-up latch at the two passive crossings (813 and 956 mV). The powerup figures
at those two crossings are from the present integrator (`signoff sim
benches/crossings.toml powerup --corner CROSSING`). At ss_n40C_1v62 and
ff_125C_1v62 they are from the third integrator of that note, and the powerup,
cmfb, ac and osc rows were not run again at the crossings on the present one.

The two tune rows come from the cmfb amplifier with the integrator's gain limit,
run with `signoff sim benches/crossings.toml tune --corner CROSSING`. Every code
was found by gmin stepping, with no transient operating point. The count error at
the crossings (crossing_count_error, the trim bench) has not been run yet.

Every row holds at every crossing except the ngm ratio at ff_125C_1v62. The ngm
tail takes its current from a weak-inversion reference of its own, n vt ln 8 over a
res_high_po string, so the pair's gm follows 1/R of the resistor corner as gm2 does,
and the amplitude holds its window at every crossing. The ratio at ff_125C_1v62
stays below the 1.13 of crossing_ngm_ratio, because gm2 at 125 C follows the supply
and the resistor corner less than the reference does (1.108 there against 1.169 at
ff_125C_1v98), and the amplitude there is the lowest of all, 89.3 mV. It is listed
in signoff/pending. The oscillator starts and the comparator toggles at every
crossing, and the ngm reference settles within 7.4 to 8.6 us of the ramp.
