orcbiquad datasheet
===================

orcbiquad is a fully differential Gm-C bandpass biquad on SKY130 1.8 V devices for
the receive channel of an ultrasonic flow meter. It is centred at 2.0 MHz with a Q of
3 and unity peak gain. Two integrators of eight unit transconductors each set the
centre frequency, and four units of each follow static thermometer pins, so the
centre frequency spans 0.67 to 1.33 times nominal in steps of 12 percent at most.
A test mode switches a negative conductance across the first integrator, the filter
oscillates near its centre frequency, and on-chip logic counts the comparator's
edges during 64 cycles of a 1 MHz reference clock.

Operation
---------

The filter realises H(s) = (gm1/C1) s / (s^2 + (gm2/C1) s + gm3 gm4/(C1 C2)) with
C1 = C2. Gm1 and Gm2 are two units each, Gm3 and Gm4 four to eight. A unit is an
NMOS pair with NMOS cascodes, a PMOS load split into a fixed part on the bias line
vbp and a part under common-mode control, and an NMOS tail. An off unit has its tail
node and cascode gate at vss and its load gates at vdd, so none of its nodes floats.
Its gm is about 10 uS and its intrinsic gain 779 to 1226 at the four crossings of
doc/crossings.rst. A constant-gm bias whose core device is a replica of the unit's
input device makes gm track 1/R of a res_high_po resistor, so the untrimmed centre
frequency follows the product of the resistor and the MIM capacitor. vbp comes from a
replica unit in the bias cell that a slow servo holds at vcm, so each integrating
node's own common-mode loop, with its bridged res_high_po sense string, corrects only
mismatch. Gm3 and Gm4 are one drawn array (layout/gm_integrator.py) with the switched
units interleaved between the fixed ones and every pair drawn as a common-centroid
group.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - differential input, common mode at vcm, from a 1 kOhm differential source
   * - outp, outn
     - analog out
     - bandpass output (node 1), at most 100 fF per side
   * - vcm
     - analog out
     - common-mode reference for the source stage, high impedance
   * - tune3[3:0], tune4[3:0]
     - static in
     - thermometer enables of units 4 to 7 of Gm3 and Gm4, nominal 0011
   * - test_en
     - in
     - test mode, asynchronous
   * - clk_ref
     - in
     - 1 MHz reference clock, used in test mode
   * - rst_n
     - in
     - logic reset, active low, asynchronous
   * - count[9:0]
     - out
     - comparator rising edges in the 64-cycle gate, saturating
   * - count_valid
     - out
     - count is final and belongs to the latest run
   * - osc_fail
     - out
     - the latest run has no complete count

Test mode
---------

test_en passes two clk_ref flip-flops. From the first synchronised cycle osc_en
powers the negative-conductance cell and the comparator, and preset shorts C2 and
shorts C1 through a switch crossed by a built-in imbalance current for two cycles,
so the oscillation starts from the same state in every run. Twenty cycles after the
start a gate opens for exactly 64 clk_ref cycles. The gate is synchronised into the
comparator's clock domain, where rising comparator edges are counted, so the count
starts and stops on counted edges. 2.0 MHz reads as 128. Once the gate has come
back low in the clk_ref domain, the count is latched and count_valid rises. If the
comparator stops, or stops inside the gate, count_valid rises within eight cycles of
the gate closing with osc_fail set and the count at zero. test_en low or rst_n low
clears every output at once, even with clk_ref stopped.

The oscillation runs a few percent below the AC centre frequency because Gm3 and
Gm4 compress at its amplitude. The tester scales the count by k_osc/(64 us) and
chooses the unit counts n3 and n4 whose ideal ratio sqrt(n3 n4)/6 brings the scaled
frequency closest to 2.0 MHz. k_osc is 1 in this release, because the model that
sets it is not built yet.

Results
-------

Figures from the run ``signoff run signoff/orcbiquad.toml`` (``make test``) on these
sources, with Gm3 and Gm4 extracted from the drawn array and every other block
simulated from its schematic. The bias bench and the sense bench hold schematic
blocks only. Rows not met yet are listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Limit
     - ss_n40C_1v62
     - tt_027C_1v80
     - ff_125C_1v98
   * - f0, nominal code
     - ac
     - 1.9 to 2.1 MHz at tt
     - 1.712 MHz
     - 1.990 MHz
     - 2.345 MHz
   * - Q
     - ac
     -
     - 3.05
     - 3.07
     - 3.08
   * - span, 4 and 4 / 8 and 8 units over nominal
     - tune
     - at most 0.67 / at least 1.33
     - 0.6669 / 1.3334
     - 0.6668 / 1.3335
     - 0.6666 / 1.3340
   * - largest tuning step
     - tune
     - at most 12 %
     - 11.78 %
     - 11.78 %
     - 11.79 %
   * - output noise, 100 kHz to 10 MHz
     - noise
     - at most 250 uV rms
     - 156 uV
     - 177 uV
     - 208 uV
   * - HD3 at f0, 100 mVpp differential input
     - hd3
     - at most -40 dBc
     - -57.3 dBc
     - -59.5 dBc
     - -62.4 dBc
   * - supply current, test mode off
     - idd
     - at most 100 uA at tt
     -
     - 78.4 uA
     -
   * - static common-mode error, 4 to 8 units
     - ac
     - at most 10 mV
     - 0.12 mV
     - 0.19 mV
     - 3.43 mV
   * - comparator toggling after test_en
     - osc
     - at most 20 us
     - 7.71 us
     - 9.16 us
     - 4.07 us
   * - oscillation amplitude, peak differential
     - osc
     - 80 to 130 mV
     - 97.4 mV
     - 105.3 mV
     - 106.6 mV
   * - common-mode excursion in test mode
     - osc
     - at most 100 mV
     - 6.8 mV
     - 8.9 mV
     - 8.7 mV
   * - test-mode count at nominal code, chosen code
     - trim
     -
     - 101, (8, 7)
     - 119, (7, 6)
     - 143, (7, 4)
   * - count against AC f0, k_osc = 1
     - trim
     - at most 5 %
     - 7.83 %
     - 6.55 %
     - 4.72 %
   * - f0 at the chosen code
     - trim
     - 1.7 to 2.3 MHz
     - 2.135 MHz
     - 2.149 MHz
     - 2.068 MHz

Plots
-----

The plots are made by doc/plots.py from the waveforms of the sign-off run at
tt_027C_1v80, with Gm3 and Gm4 extracted. The last one is the drawn array, rendered
by layout/gm_integrator_png.py.

.. image:: ac_response.png

.. image:: osc_startup.png

.. image:: tuning.png

.. image:: gm_integrator_layout.png
