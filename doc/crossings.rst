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
     - 2.136 MHz
     - 1.819 MHz
     - 2.612 MHz
     - 1.534 MHz
   * - static common-mode error (ac)
     - at most 10 mV
     - 0.09 mV
     - 4.08 mV
     - 0.08 mV
     - 3.20 mV
   * - common-mode margin, node 1 (cmfb)
     - at least 45 deg
     - 57.7 deg
     - 80.3 deg
     - 77.1 deg
     - 82.8 deg
   * - common-mode margin, node 2 (cmfb)
     - at least 45 deg
     - 55.3 deg
     - 74.8 deg
     - 71.1 deg
     - 78.8 deg
   * - bias settled after a 1 us ramp (bias)
     - at most 10 us
     - 2.30 us
     - 0.72 us
     - 0.83 us
     - 0.62 us
   * - unit gm over output conductance (unit_op)
     - at least 320
     - 939
     - 779
     - 873
     - 1225
   * - comparator edge errors (comparator)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ngm ratio to gm2 (ngm_ratio)
     - 1.13 to 1.61
     - 1.299
     - 1.108
     - 1.281
     - 1.255
   * - oscillation amplitude (osc)
     - 80 to 130 mV
     - 106.5 mV
     - 89.0 mV
     - 114.6 mV
     - 120.9 mV
   * - ngm reference settled after a 1 us ramp (powerup)
     - at most 10 us
     - 8.51 us
     - 8.30 us
     - 7.40 us
     - 8.57 us

The filter, its common-mode loops, the bias, the units and the comparator hold
their rows at every crossing. The ngm tail takes its current from a weak-inversion
reference of its own, n vt ln 8 over a res_high_po string, so the pair's gm follows
1/R of the resistor corner as gm2 does, and the amplitude holds its window at every
crossing. The ratio at ff_125C_1v62 stays below the 1.13 of crossing_ngm_ratio,
because gm2 at 125 C follows the supply and the resistor corner less than the
reference does (1.108 there against 1.169 at ff_125C_1v98), and the amplitude there
is the lowest of all, 89.0 mV. The oscillator starts and the comparator toggles at
every crossing.

The ngm ratio, amplitude and reference rows above come from the design with the
matched bias core and the ngm's own reference, each bench run once at each crossing
with `signoff sim benches/crossings.toml BENCH --corner CROSSING`. The other rows
come from the earlier run of `make crossings` with the former core and were not run
again.

The ngm_ratio and unit_op benches once held the bias cell with no filter around it
and reached their operating points at some crossings only through ngspice's
transient fallback. They now take their bias lines from a whole filter at its
nominal code, as the sense bench does, and Newton converges in both at all four
crossings (dynamic gmin stepping, no transient operating point). The figures of
both benches above come from that version, run once at each crossing with
`signoff sim benches/crossings.toml BENCH --corner CROSSING`. The unit's gain moved
from 923 to 939 at ss_n40C_1v62 and from 861 to 873 with low passives, the ngm
ratio by 0.001 at most.
