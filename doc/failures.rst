Design failures
===============

Each note gives what failed, where, the cause, the fix and the run that shows it.

Common-mode offset of node 1
----------------------------

The cmfb amplifier left node 1 at 1.115 V against a vcm of 1.0 V at tt_027C_1v80 in
the ac bench, so the units ran with 115 mV of extra drain voltage. The diode
(w=2.7 l=4) was sized by the width ratio alone, but the controlled loads run at a
Vsd near 0.7 V against the diode's 1.2 V and carried twice the expected current,
so the error pair had to be steered hard to balance the branch. The diode was
widened and the error pair made wider and shorter (w=4 l=1) for more gain. The
offset fell to 20 mV. (run: signoff sim signoff/orcbiquad.toml ac --corner tt_027C_1v80)

Centre frequency off by 9 percent
---------------------------------

With the constant-gm bias in place, f0 read 2.19 MHz at tt_027C_1v80 in the ac bench
with 30 x 30 um capacitor halves. The unit gm on the bias lines is 8.98 uS, 7 percent
above the 8.4 uS of the first budget, and the node parasitics came out near 0.3 pF.
The halves were enlarged to 31.5 x 31.5 um and f0 reads 2.009 MHz.
(run: signoff sim signoff/orcbiquad.toml ac --corner tt_027C_1v80)

Common-mode latch at the slow corner
------------------------------------

At ss_n40C_1v62 a power-up transient left node 1 near 0.2 V and node 2 at the
supply, or made both common modes swing by 0.4 V at a few hundred kilohertz. The
fixed loads carry only 73 percent of the branch current there (1.09 uA against
1.49 uA), and the w=0.5 l=4 controlled loads could not supply the remaining
27 percent with the cmfb line at its lowest. Once node 1 fell, Gm3's inputs cut off,
node 2 rose to the rail and Gm4 held node 1 down. The controlled loads were doubled
to w=1 l=4 and the cmfb diode to w=10.8 l=4, which also lowers its Vsg at the slow
corner. Both nodes now settle at vcm within 20 us of power-up, and the phase margins
are 74 and 72 degrees at that corner.
(run: signoff sim signoff/orcbiquad.toml cmfb --corner ss_n40C_1v62)

Operating point at the slow corner
----------------------------------

At ss_n40C_1v62 ngspice's Newton iteration finds no operating point for the whole
filter, through gmin and source stepping, and falls back to its transient operating
point. The bias core alone converges with a nodeset on its gate nodes, the whole
filter does not. The transient operating point gives the same node voltages as a
20 us power-up transient (both nodes at 1.020 V against vcm 1.027 V), so the AC,
noise and stability benches at that corner rest on a settled state. The cause is
not found yet and stays on the pending list.
(run: signoff sim benches/blocks/blocks.toml unit_op --corner ss_n40C_1v62)
