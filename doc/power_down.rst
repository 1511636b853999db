Power-down
==========

The pin pd turns every analog block of orcbiquad off. It is active high and
asynchronous, and it also reaches orcbiquad_ctrl, where it clears a test-mode run as
test_en low does. In power-down the bias core and its start-up are off, vbn and
vbcas sit at vss, vbp and both controlled-load lines at vdd, and the units, the cmfb
amplifiers, the ngm cell with its own tail reference and the comparator are off
through their lines. The four integrating nodes are pulled to vdd and vcm to vss,
and the vbp servo's capacitor is shorted to vcm. No block draws current but
leakage, and no node is left without a defined level.

The hold node of each cmfb integrator has no switch. It keeps its charge on its
2.5 pF capacitor, which is referred to vcm, so hold less vcm is kept while vcm falls
to vss and comes back, and a wake-up starts from the integrators' settled state
rather than from their slow recovery after a power-up.

Wake-up
-------

When pd falls, the bias core starts and vbn is back within about 1 us, but vbp,
which drives about 6 pF of load gates, takes several microseconds to come down from
vdd. The wake-up therefore runs in three steps, timed inside the bias cell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - State
   * - pd falls
     - The bias core, vcm, vbcas and vbp restart. The units' and the cmfb
       amplifiers' tail lines stay at vss and the servo capacitor stays on vcm. The
       ngm cell ties the four integrating nodes together and the integrators are
       held (wake high).
   * - ready
     - Until ready, three more copies of the vbp diode and of its fixed share pull
       vbp down at four times the current towards the same level. A copy of one
       vbp diode finger outruns a third of the vbp diode's fixed share, so vbp is
       close to its level. ready latches until pd and opens the boost. Both tail
       lines are connected to vbn and the servo is released. The tied nodes come
       down from vdd as one common mode under both cmfb amplifiers.
   * - wake falls
     - About 6 us after ready (0.8 pF charged by a copy of vbp). The nodes are
       released and the integrators start from the state that they held.

The nodes are tied while the common modes come down because two separate nodes
latch there: node 1 below the input range of Gm3 sends node 2 high, node 2 high
keeps Gm4 sinking from node 1, and the cmfb sense strings lag too far to break it
(doc/failures.rst, "Common modes coming down from vdd after power-down"). Tied,
the four nodes are one node with no differential state and one common-mode loop,
which pulls a low node back up because every input pair on it starves together.
The integrators are held by switches between their
tails and their pairs, with the pairs' sources and the mirrors' gates pulled to
the rails, so their tail line keeps its load on vbn and no mirror copies a leakage
onto hold.

The same sequence runs at power-up, where pd is low and every line starts at vss.
The powerup bench's common-mode error 30 to 40 us after the supply ramp reads
31.2 (tt), 6.1 (ss) and 25.7 (ff) mV against its 50 mV in the clean-clone CI runs of
commits 2bf143c and 18d8853, against 14.9, 26.5 and 0.9 mV before power-down, because the
integrators now start about 6 us after ready and are still settling.

Measurement
-----------

The idd bench runs from the operating point at the nominal code with test mode
off. It reads the supply current and the output offset from 5 to 10 us, raises pd
at 10 us through 1 kOhm with 10 ns edges, reads the supply current in power-down
over the last microsecond of a 4 us pulse and lowers pd at 14 us. wake_time is the
time from pd falling until the supply current is within 1 percent of its value
before pd, both common modes are within 10 mV of vcm and the differential output is
within 2 mV of its value before pd, all three for the rest of the run (to 100 us,
86 us after pd falls), and wake has fallen. The supply current is read through a
0.1 us meter in the bench, because the solver rings on the supply branch from one
step to the next. A 4 us pulse already brings
every line to its power-down level, so only the integrators' hold charge depends on
the pulse length, and its drift over a long pulse is taken from the leakage below.

The figures come from the schematic of every block but Gm3 and Gm4, which are the
extracted gm_integrator. wake_time and the supply currents at (6, 6) come from
``signoff sim signoff/orcbiquad.toml idd`` at the three corners on commit cbd5294,
at the nominal code. The supply currents in power-down at (4, 4) and (8, 8) come
from ``make wake`` runs on the sources of commit 18d8853 (build/wake/units4 and
build/wake/units8), whose power-down window is the same. The clean-clone CI run of
commit 18d8853 reads an output offset before pd of 2.79 mV sigma over its ten
mismatch samples at tt_027C_1v80 (the runs of the row output_offset).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - supply current in power-down, (6, 6)
     - 0.283 uA
     - 0.233 uA
     - 0.973 uA
   * - supply current in power-down, (4, 4) and (8, 8)
     - 0.282 and 0.286 uA
     - 0.232 and 0.234 uA
     - 0.910 and 1.038 uA
   * - wake_time, (6, 6), limit 20 us
     - 37.02 us, missed
     - 56.32 us, missed
     - 36.90 us, missed
   * - supply current before pd, (6, 6)
     - 82.60 uA
     - 56.57 uA
     - 127.9 uA

Without the boost, vbp stayed near vdd for about 4 us while the core's pmos gate
line came down, and then took about 9 us to reach its level at eight and eight units
at ss_n40C_1v62, so ready rose 13.2 us after pd fell. With the boost, ready rises
6.5 us after pd falls there. (runs: the idd bench at (8, 8) at ss_n40C_1v62 with
the ready node, vbp and the core's gate lines saved, before and after the boost)

Common modes after wake falls
-----------------------------

wake_time misses its 20 us at the three corners. While wake is high, each cmfb
integrator's mirror gates are held at the rails, pa and pb at vdd and nd at vss.
After wake falls, the integrator's own tail current, about 11 nA a side (half of
its tail's 22 nA), recharges those l=16 gates. pa and pb come down first, and nd,
which is fed only through the pb copy, rises last, 12 to 22 us after wake falls at
tt_027C_1v80. Until it does, the PMOS copy into hold is not balanced by the NMOS
sink, so hold rises against vcm and both common modes follow it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure, (6, 6)
     - tt_027C_1v80
     - ss_n40C_1v62
   * - wake falls, after pd falls
     - 8.95 us
     - 12.75 us
   * - largest rise of hold against vcm, from 5 us after wake falls
     - 26.5 mV
     - 22.5 mV
   * - largest common mode against vcm, from 5 us after wake falls
     - 27.0 mV, 29.0 us after pd falls
     - 22.9 mV, 46.5 us after pd falls
   * - both common modes back within 10 mV for good, after pd falls
     - 37.0 us
     - 56.3 us

The release of the tied nodes moves both common modes by up to 30.6 mV (tt) and
46.5 mV (ss) in the first 1.9 us after wake falls, and from 3 to 10 us after it
they are within 1.4 mV (tt) and 2.2 mV (ss) of vcm, before the rise. (runs: the decks of the idd runs above at tt_027C_1v80 and ss_n40C_1v62,
rerun with both integrators' hold, pa, pb and nd saved; the hold nodes of the cmfb
of node 1 and that of node 2 read within 0.4 mV of each other)

The detector's sink leg draws about a third of the vbp diode's fixed share in normal
operation, so the supply current at tt reads 82.60 uA against 82.29 uA before
power-down was added (build/runs/idd_before_tt). The row idd_powerdown holds the
current in power-down to 1 uA at the typical corner. At ff_125C_1v98 it is junction
and subthreshold leakage of the whole core, and it grows with the number of units
that are enabled. The power-down current is read 4 us into the pulse and still
holds some settling. The operating point in power-down (hold_leakage deck, below)
gives 0.0008 uA at tt_027C_1v80, 0.00003 uA at ss_n40C_1v62 and 0.65 uA at
ff_125C_1v98.

Hold-node drift
---------------

The hold nodes' leakage comes from the operating point of the whole filter in
power-down, each hold node held 20 mV above vcm (benches/blocks/hold_leakage.sp,
``make wake``, build/wake/hold_leakage, schematic). The deck sets gmin to 1e-15 S,
because the default 1e-12 S across every junction adds about 2 pA a drain at 1.8 V.
The current flows into hold from the reverse-biased drain junctions of the
integrator's PMOS outputs, which sit about vdd above hold. The drift is taken over
the 10 ms of a duty cycle with the hold capacitor at that corner's MIM value (2.45
pF nominal, 2.73 pF high, 2.18 pF low).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_125C_1v98
   * - leakage into each hold node
     - 0.84 pA
     - 0.19 pA
     - 18.3 pA
   * - drift of hold less vcm over 10 ms
     - +3.4 mV
     - +0.7 mV
     - +84 mV

At tt and ss the drift is a few millivolts. At ff_125C_1v98 it is about 84 mV after
10 ms, and a wake-up then starts with the common modes near 84 mV off. The
integrators' slew of about 9 mV/us alone would take about 9 us to remove it, so a
wake-up after a 10 ms pulse at that corner is not expected to meet 20 us. wake_time
runs a 4 us pulse and does not cover this case, which has not been simulated.
