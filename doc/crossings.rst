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
     - 1.959 MHz
     - 2.018 MHz
     - 2.472 MHz
     - 1.637 MHz
   * - static common-mode error (ac)
     - at most 10 mV
     - 0.56 mV
     - 0.94 mV
     - 0.65 mV
     - 0.57 mV
   * - common-mode margin, node 1 (cmfb)
     - at least 45 deg
     - 66.3 deg
     - 78.5 deg
     - 66.2 deg
     - 82.3 deg
   * - common-mode margin, node 2 (cmfb)
     - at least 45 deg
     - 64.2 deg
     - 71.5 deg
     - 63.1 deg
     - 76.4 deg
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
     - 1.257
     - 1.144
     - 1.299
     - 1.185
   * - oscillation amplitude (osc)
     - 80 to 130 mV
     - 94.8 mV
     - 104.9 mV
     - 119.1 mV
     - 98.9 mV
   * - comparator toggling after test_en (osc)
     -
     - 7.21 us
     - 5.11 us
     - 6.07 us
     - 12.77 us
   * - common modes 30 to 40 us after a 1 us ramp (powerup)
     - at most 50 mV
     - 36.8 mV
     - 5.6 mV
     - 18.0 mV
     - 7.6 mV
   * - ngm reference settled after the ramp (powerup)
     - at most 10 us
     - 4.93 us
     - 7.06 us
     - 5.17 us
     - 6.73 us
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
   * - count error at nominal code (trim)
     - at most 4 %
     - 0.93 %
     - 1.98 %
     - 0.18 %
     - 0.86 %

Every row comes from the present design: `signoff sim benches/crossings.toml
unit_op bias ngm_ratio comparator osc cmfb powerup ac tune --corner CROSSINGS
--samples 0` for all but the last, and `signoff sim benches/crossings.toml trim`
for the count error. The comparator's toggling time is printed for reference and
is held to 20 us only at the corners (startup).

Every row holds at every crossing. The ngm reference is cascoded against the supply
and holds its ratio to gm2 at 1.144 at ff_125C_1v62, where it read 1.108 on the
reference without cascodes, and the amplitude there is 104.9 mV against 89.3 mV
before. Every tuning code is found by Newton at every crossing since the cmfb
integrator's hold node has a gain limit (doc/failures.rst, "Operating point of the
tune bench at a crossing"). The common modes after the power-up ramp at
ss_n40C_1v62 read 36.8 mV, the closest to their limit, because the integrators
slew slowly from the power-up latch at the cold crossing.
