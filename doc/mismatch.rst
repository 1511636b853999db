Mismatch budget of the centre frequency
=======================================

The untrimmed f0 follows every unit's transconductance, and the units take their
tail current from the constant-gm core through two mirror steps: the PMOS copy
(xmpn1 to xmpn4 against xmp2a to xmp2d) and the vbn diode (xmnna1 to xmnnb4) against
each unit's tail. A threshold offset anywhere on that path moves f0 of the whole
filter, while the offsets of the units themselves average over the units that are
on. The budget below holds f0 to 3 percent sigma at every corner, and the rows
f0_spread (sigma over mean, at most 0.04) and f0_coverage (mean less and plus three
sigma within 1.275 to 3.45 MHz, the range that the trim can bring into 1.7 to
2.3 MHz) judge it over ten mismatch samples of the ac bench at each corner.

Sizing
------

Only threshold mismatch is modelled in the kit, so a device's current error at a
fixed gate voltage is its gm/Id times its threshold offset, and matching is bought
with gate area at the same inversion level. The core fingers are the unit input
finger (w=0.42 l=1.25) scaled by five in w and in l, so W/L and the current per
finger stay those of the unit and the units' gm/Id still tracks the core's (12.1
against 12.9 at tt_027C_1v80, 15.4 against 16.7 at ss_n40C_1v62 and 9.0 against
9.4 at ff_125C_1v98, from the operating point of the ac deck). The degenerated side holds sixteen fingers against
two (a ratio of eight), which puts 96 mV across the degeneration at
tt_027C_1v80 (73 mV with the former ratio of four). The PMOS mirror devices are four
fingers of w=20 l=4 each, the former w=20 l=1 at sixteen times the area and the same
W/L, so their gate voltage and headroom at 1.62 V do not change. The vbn diode is two
strings of four unit-tail fingers (w=3.7 l=2) in series, which is half a tail by
construction. The degeneration resistor is four res_high_po segments of w=0.69
l=33. The core current is 1.49 uA at tt_027C_1v80 and the supply current 79.7 uA
(78.4 uA with the former core), because the new diode gives each tail 2.14 times the
core current where the former one gave 2.02.

Budget and shares
-----------------

Threshold and current spreads come from the device_mismatch block deck (`make
mismatch-budget`), which holds 100 instances of each geometry at its operating
current and drain voltage in the filter. The sensitivities of f0 were taken on the
filter's ac deck at tt_027C_1v80 with the nominal code, by a 1 mV source in series
with the gates of the core's left fingers or of the xmp1 fingers, by 1 percent more
current into vbn, and by a 1 percent longer degeneration string. A 1 percent change
of the tail current moves f0 by 0.557 percent.

.. list-table:: Share of f0 sigma at tt_027C_1v80
   :header-rows: 1
   :widths: 24 20 14 14 14 14

   * - Group
     - Geometry
     - Threshold sigma, one finger
     - Sensitivity of f0
     - Share of f0 sigma
     - Budget
   * - core NMOS, 2 against 16 fingers
     - w=2.1 l=6.25
     - 1.04 mV (left), 1.06 mV (right)
     - 0.881 % per mV
     - 0.69 %
     - 2 % for the core
   * - core PMOS ratio, 4 against 4 fingers
     - w=20 l=4
     - 0.66 mV
     - 1.154 % per mV
     - 0.54 %
     - in the core's 2 %
   * - degeneration, four segments
     - w=0.69 l=33
     - 0.22 % of R (kit formula)
     - 1.05 % per %
     - 0.23 %
     - in the core's 2 %
   * - PMOS copy step
     - w=20 l=4
     - 0.66 mV
     - 0.557 % per %
     - 0.46 %
     - 1 %
   * - vbn diode step
     - w=3.7 l=2, 2 x 4
     - 1.1 to 1.2 mV
     - 0.557 % per %
     - 0.37 %
     - 1 %
   * - unit tails, 12 on-units
     - w=3.7 l=2
     - 1.44 mV
     - 0.557 % per %
     - 0.35 %
     - 1 % with the input fingers
   * - unit input fingers
     - w=0.42 l=1.25
     - 8.2 mV
     - second order
     - below 0.05 %
     - in the tails' 1 %
   * - C1, C2
     - MIM, 31.5 um halves
     - 0.015 % a half (kit formula)
     - 0.5 % per %
     - 0.01 %
     - 0.2 %
   * - sum of squares
     -
     -
     -
     - 1.14 %
     - 3 %

The core's share is 0.91 percent with its resistor. The sum, 1.14 percent, lies
within the reach of ten samples, which measured 1.32 percent at tt_027C_1v80 (a
sigma from ten samples is good to about 25 percent). The spread of one input finger
is large (8.2 mV, because the kit's threshold spread grows for gates this narrow),
but an offset within a pair changes the pair's gm only in second order at a fixed
tail current. The deck's figures at tt_027C_1v80 follow, from two draws of 100
instances (build/mismatch/tt_027C_1v80, schematic). Its gm/Id is that of a reference
device at the operating current and lies within 5 percent of the ac deck's operating
point. At ss_n40C_1v62 every gm/Id is 25 to 30 percent higher, and so is each share.



.. list-table:: Device spreads from the device_mismatch deck
   :header-rows: 1

   * - Device
     - gm/Id
     - Threshold sigma
     - Current sigma
   * - core finger, left
     - 13.2
     - 1.04 mV
     - 1.38 %
   * - core finger, right
     - 21.3
     - 1.06 mV
     - 2.27 %
   * - PMOS copy, four fingers
     - 17.3
     - 0.66 mV a finger
     - 0.58 %
   * - vbn diode, 2 x 4 fingers
     - stack
     - 1.1 to 1.2 mV a finger
     - 0.59 to 0.73 %
   * - unit tail
     - 15.0
     - 1.44 mV
     - 2.18 %
   * - unit input finger
     - 12.7
     - 8.2 mV
     - 10.7 %

Ten mismatch samples
--------------------

.. list-table:: Untrimmed f0 at the nominal code, ten samples (schematic bias, Gm3 and Gm4 extracted)
   :header-rows: 1

   * - Corner
     - Nominal f0
     - Mean
     - Sigma over mean
     - Mean less 3 sigma
     - Mean plus 3 sigma
   * - tt_027C_1v80
     - 1.999 MHz
     - 1.997 MHz
     - 1.32 %
     - 1.918 MHz
     - 2.076 MHz
   * - ss_n40C_1v62
     - 1.574 MHz
     - 1.576 MHz
     - 1.52 %
     - 1.504 MHz
     - 1.647 MHz
   * - ff_125C_1v98
     - 2.580 MHz
     - 2.578 MHz
     - 1.11 %
     - 2.492 MHz
     - 2.663 MHz

Each corner is `signoff sim signoff/orcbiquad.toml ac --corner CORNER --samples 10`
(runs build/runs/ac_tt_s10, ac_ss_s10 and ac_ff_s10). With the former core, ten
samples of other seeds read 9.4 percent at tt, 11.8 percent at ss and 7.1 percent
at ff.

The matched core follows the resistor and capacitor corners more closely than the
former one, whose narrow diode and short core devices happened to offset part of
them. The nominal-code f0 is now 1.574 MHz at ss_n40C_1v62 and 2.580 MHz at
ff_125C_1v98 (1.712 and 2.345 MHz before), which the tuning still brings into 1.7 to
2.3 MHz (4 and 4 units at ff, 1.720 MHz, 8 and 8 at ss, 2.099 MHz).
