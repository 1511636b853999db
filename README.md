# orcbiquad

orcbiquad is a programmable, fully differential Gm-C bandpass biquad for the receive
channel of an ultrasonic flow meter, on SKY130 1.8 V devices. It is centred at
2.0 MHz with a Q of 3 and unity peak gain. The centre frequency is tuned by switching
unit transconductors in the two integrators, four to eight units each. A test mode
turns the filter into an oscillator and counts its frequency against a 1 MHz clock, so
a production tester can choose the tuning code without an AC sweep. With search_en
high, the logic chooses the code from the count itself, applies it one unit per
clock cycle and holds it through power-down (doc/datasheet.rst, "On-chip code
search"). The pin pd turns the analog core off to leakage, and a sequenced wake-up
brings it back to its operating point. It misses the 20 us of its wake_time row at
the three corners, because both common modes leave vcm again while the cmfb
integrators' mirrors recharge after wake falls (doc/power_down.rst).

```
        tune3[3:0], tune4[3:0]       search3, search4, search_sel (from orcbiquad_ctrl)
                  |                                   |
                  +------------> tune_mux <-----------+
                        units 4 to 7 |  of Gm3      of Gm4
                        +------------+--------------------+
                        |                                 |
  inp ----+      +------v------+    node 2      +---------v---+
          | Gm1  |  Gm3, 8 x   |   (v2p, v2n)   |  Gm4, 8 x   |
  inn ----+--->  |  unit + C2  |--------------->|  unit + C1  |--+  inputs crossed
             |   +-------------+                +-------------+  |
             |          ^                                        |
             v          |           node 1 (outp, outn)          |
     outp, outn <-------+----------------------------------------+
             |   Gm2, inputs crossed (damping)   cmfb on each node
             |   ngm, preset (test mode)         bias (constant gm, vcm, wake-up)
             +-> comparator --> comp --> orcbiquad_ctrl --> count[9:0], count_valid,
                                  osc_en, preset <--   osc_fail, code_valid
  pd ----------> bias, cmfb, ngm, orcbiquad_ctrl     search_en, test_en, clk_ref, rst_n
```

H(s) = (gm1/C1) s / (s^2 + (gm2/C1) s + gm3 gm4/(C1 C2)), so Q = sqrt(gm3 gm4)/gm2 and
the peak gain is gm1/gm2. Each integrator holds eight units of about 10 uS onto
about 4.8 pF differential, wiring included. Units 0 to 3 are always on and units 4 to 7 follow the
thermometer pins, nominal 0011, or the searched code once the logic holds one. Each
bit of tune_mux carries gates of the unit's own devices on the bias lines, driven
against the unit's switches, so a unit switched on while the filter runs shares
little charge with the other units' bias.

Every unit takes its tail current from a constant-gm core whose devices are drawn
large at the units' own W/L, so the untrimmed f0 spreads by under 2 % sigma with
mismatch (doc/mismatch.rst). Each cmfb amplifier holds its node's common mode to vcm
with a fast error pair and a slow integrator on the pair's reference. The
integrator's DC gain is held near 21 by a gain limit on its hold node, which still
divides the error pair's offset and gives Newton a DC path at every code. The ngm
tail in test mode runs from a cascoded 1/R reference of its own, which holds its
ratio to gm2 within 0.3 % over the supply and nearly flat over temperature, so the
oscillation amplitude rises with temperature as the units' linear range does and the
count's compression below f0 changes little from corner to corner. The tester's
ratio table is the midpoint of the model's predictions at the three corners.

## Results

Worst figure over tt_027C_1v80, ss_n40C_1v62 and ff_125C_1v98, with the least and
greatest, from `signoff run signoff/orcbiquad.toml` in a clean-clone run of `bash
.ci/run` on these sources (the checks that `make test` runs). Gm3 and Gm4 are
simulated as extracted from the drawn array (layout/gm_integrator.py), every other
block from its schematic. The bias bench holds no integrator, and the sense bench
measures schematic gm2 units and one cmfb on the filter's bias lines, so their rows
are schematic only. Model rows come from the Python model with parameters from
block simulations at the same corner. The run of commit 9dbd7cb met 40 of its 41
rows and caught four of its five planted faults. The wake-up row, judged to 86 us
after pd falls, is missed, and the wake-delay fault cannot fail a row that fails
without it; both stand in signoff/pending, so the verdict is SIGNOFF OPEN. One
bench at one corner is `signoff sim signoff/orcbiquad.toml BENCH --corner
tt_027C_1v80 --samples 0`.

| Row | Bench | Limit | Worst (corner) | Range over corners | Netlist |
|---|---|---|---|---|---|
| f0, typical, nominal code | ac | 1.9 to 2.1 MHz | 1.998 MHz (tt) |  | Gm3, Gm4 extracted |
| f0 spread, ten samples, sigma over mean | ac | at most 4 % | 1.30 % (ss) | 0.86 to 1.30 % | Gm3, Gm4 extracted |
| f0 mean less and plus 3 sigma, ten samples | ac | 1.275 to 3.45 MHz | 1.514 MHz (ss) | 1.514 to 2.623 MHz | Gm3, Gm4 extracted |
| f0 at 4 and 4 units / nominal | tune | at most 0.67 | 0.6669 (ss) | 0.6668 to 0.6669 | Gm3, Gm4 extracted |
| f0 at 8 and 8 units / nominal | tune | at least 1.33 | 1.3333 (ss) | 1.3333 to 1.3337 | Gm3, Gm4 extracted |
| Largest tuning step | tune | at most 12 % | 11.79 % (tt) | 11.78 to 11.79 % | Gm3, Gm4 extracted |
| Output noise, 100 kHz to 10 MHz | noise | at most 250 uV | 208 uV (ff) | 155 to 208 uV | Gm3, Gm4 extracted |
| HD3 at f0, 100 mVpp in | hd3 | at most -40 dBc | -56.7 dBc (ss) | -63.3 to -56.7 dBc | Gm3, Gm4 extracted |
| Supply current, test mode off | idd | at most 100 uA | 82.6 uA (tt) |  | Gm3, Gm4 extracted |
| Supply current in power-down | idd | at most 1 uA at tt | 0.283 uA (tt) | 0.233 (ss) to 0.973 uA (ff) | Gm3, Gm4 extracted |
| Wake-up from pd falling | idd | at most 20 us | 56.3 us (ss), missed | 36.9 to 56.3 us, missed at all three | Gm3, Gm4 extracted |
| Q shift from loading | model | at most 5 % | 3.41 % (ff) | 3.09 to 3.41 % | model |
| Model f0 against the transistors | model | at most 3 % | 0.0100 % (ff) | 0.0003 to 0.0100 % | model, Gm3, Gm4 extracted |
| Common-mode margin, node 1 (4, 6, 8 units) | cmfb | at least 45 deg | 67.1 deg (ff) | 67.1 to 74.5 deg | Gm3, Gm4 extracted |
| Common-mode margin, node 2 (4, 6, 8 units) | cmfb | at least 45 deg | 64.9 deg (ff) | 64.9 to 71.2 deg | Gm3, Gm4 extracted |
| Static common-mode error (4, 6, 8 units) | ac | at most 10 mV | 0.74 mV (ff) | 0.55 to 0.74 mV | Gm3, Gm4 extracted |
| Static common-mode error, ten samples | ac | at most 10 mV | 3.50 mV (tt) | 0.97 to 3.50 mV | Gm3, Gm4 extracted |
| Common modes after power-up | powerup | at most 50 mV | 31.2 mV (tt) | 6.1 to 31.2 mV | Gm3, Gm4 extracted |
| Ngm reference settled after power-up | powerup | at most 10 us | 6.45 us (ff) | 5.23 to 6.45 us | Gm3, Gm4 extracted |
| Bias settled after the supply ramp | bias | at most 10 us | 5.22 us (ss, 1 us ramp) | 0 to 5.22 us | schematic |
| Sense-network loss against gm2 | sense | at most 3 % | 2.83 % (ss) | 2.07 to 2.83 % | schematic |
| f0 at 4 and 4 units, first against later analysis | tune | at most 0.05 % | 0 % | 0 % | Gm3, Gm4 extracted |
| Comparator toggling after test_en | osc | at most 20 us | 9.14 us (tt) | 7.15 to 9.14 us | Gm3, Gm4 extracted |
| Oscillation amplitude | osc | 80 to 130 mV | 117.5 mV (ff) | 93.2 to 117.5 mV | Gm3, Gm4 extracted |
| Start-up, 5 mismatch samples | osc | at most 20 us | 8.77 us (tt) | 8.06 to 8.77 us | Gm3, Gm4 extracted |
| Amplitude, 5 mismatch samples | osc | 80 to 130 mV | 112.3 mV (tt) | 104.4 to 112.3 mV | Gm3, Gm4 extracted |
| Common-mode excursion in test mode | osc | at most 100 mV | 19.6 mV (ff) | 13.0 to 19.6 mV | Gm3, Gm4 extracted |
| Count against AC f0, k_osc = 1.07086 | trim | at most 5 % | 1.74 % (ff) | 0.36 to 1.74 % | Gm3, Gm4 extracted |
| Count against AC f0, margin | trim | at most 3 % | 1.74 % (ff) | 0.36 to 1.74 % | Gm3, Gm4 extracted |
| f0 at the chosen code | trim | 1.7 to 2.3 MHz | 1.912 MHz (ff) | 1.912 to 1.998 MHz | Gm3, Gm4 extracted |
| Searched code against the tester procedure's | trim | 0 | 0 |  | Gm3, Gm4 extracted |
| f0 at the searched code | trim | 1.8 to 2.2 MHz | 1.912 MHz (ff) | 1.912 to 1.998 MHz | Gm3, Gm4 extracted |
| Test-mode frequency after the search's switch, over the model's ratio | trim | 1.8 to 2.2 MHz | 1.810 MHz (ff) | 1.810 to 1.995 MHz | Gm3, Gm4 extracted |
| Common-mode excursion over the search's switch | trim | at most 100 mV | 78.2 mV (ff) | 4.3 to 78.2 mV | Gm3, Gm4 extracted |
| Common-mode excursion, (6, 6) to (8, 8) while oscillating | switch_up | at most 100 mV | 76.2 mV (ss) | ss only | Gm3, Gm4 extracted |
| Common-mode excursion, (6, 6) to (4, 4) while oscillating | switch_down | at most 100 mV | 82.1 mV (ff) | ff only | Gm3, Gm4 extracted |
| Logic testbench failures (with every count's search choice), unknown outputs | logic | 0, 0 | 0, 0 |  | RTL |
| Setup and hold slack, slow and fast, 5 % derate | flow | at least 0 ns | 48.6 ns, 0.154 ns |  | sky130hd, routed |
| Detailed-routing violations | flow | 0 | 0 |  | sky130hd, routed |

Stretch rows: HD3 meets its -50 dBc. The count meets its 2 % stretch at tt and ss.
At ff it reads 1.74 % in this run, and a part whose gate falls one edge later counts
one more and misses 2 %. The untrimmed output offset is 2.79 mV (sigma of 10 samples
at tt). The model's noise, HD3 and amplitude beside the transistors' are in
doc/model.rst and the datasheet, and its test-mode ratio is within 0.18 % of the
transistors' at the corners and the crossings (doc/model_corners.rst, a run before
power-down and the search). Outside CI, the count error reads 0.18 to 1.98 % at the
four crossings of the ranges (doc/crossings.rst, also before power-down). The
wake-up and the drift of the held integrators over a 10 ms power-down are in
doc/power_down.rst. signoff/pending holds the wake-up (56.3 us at ss against 20 us),
and with it the planted wake-delay fault, which cannot fail a row that fails
without it, the count error in one of fifteen mismatch samples (4.68 % against 4 %,
doc/tester_procedure.rst) and the amplitude in one of five mismatch samples at each
outer corner (79.1 and 132.6 mV against 80 to 130 mV, doc/design_review.rst), both
from runs before power-down. The clean-clone CI run of commit 9dbd7cb took 15.1
minutes on 8 cores and 84.9 CPU-minutes, against its budget of 30 minutes and 180
CPU-minutes (doc/ci_time.rst).

![Bandpass response](doc/ac_response.png)

The drawn Gm3 and Gm4 array passes its own configuration, `signoff run
signoff/gm_integrator.toml`: the kit's KLayout deck and Magic's full rules report no
error, Magic and Netgen match it to cells/gm_integrator.spice, and its transconductance
at eight units is 2.000 times that at four at all three corners, extracted. It covers
17515 um2 (127.8 by 137.1 um).

![gm_integrator layout](doc/gm_integrator_layout.png)

## Use

```
make run     # draws the array, builds the logic for ngspice, then the ac and trim benches at typical
make test    # logic testbench, unit tests, then signoff run on every configuration
```

`make sim BENCH=osc CORNER=ss_n40C_1v62` runs one bench at one corner. `make layout`
draws gm_integrator into build/gds, `make flow` takes orcbiquad_ctrl through the
stock OpenROAD flow, `make oscillator-table` regenerates the model's test-mode
ratios and k_osc from its three corners together with the search's thresholds,
which `make search-thresholds` rewrites alone, `make model-corners` holds the model's
test mode against the transistors' at the corners and crossings
(doc/model_corners.rst), and `make datasheet` regenerates the datasheet's tables and plots
from a finished sign-off run. `make blocks` runs the block decks and `make
crossings` the crossings of the ranges. Outside CI, `make osc-mismatch` runs the
osc bench with five mismatch samples at each corner, `make trim-mismatch` the trim
bench with five samples at the slow and fast corners and at ff_125C_1v62, `make mismatch-budget` the
device spreads behind doc/mismatch.rst, and `make cm-trace` the common-mode shift per
millivolt of each device's threshold. `make wake` runs the wake-up from pd at four and four
and at eight and eight units at the three corners, with the hold nodes' leakage in pd
(doc/power_down.rst).

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines,
together with ngspice 45 with its Icarus shim, Icarus Verilog, KLayout, Magic and
Netgen, the stock OpenROAD flow at FLOW_HOME with OpenROAD and Yosys, and the SKY130
kit under PDK_ROOT. `make test` runs `signoff run` on each configuration in signoff/.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | gm_unit, gm_integrator, cmfb, ngm, bias, comparator, tune_mux |
| layout/ | klayout.db script that draws gm_integrator, and its PNG renderer |
| top/ | the analog top level and the bench transducer model |
| rtl/ | orcbiquad_ctrl, its synchroniser, the search's choice and its generated thresholds, the testbenches |
| flow/ | OpenROAD configuration, constraints and the flow bench |
| benches/ | ngspice decks, the trim and model commands, block decks, d_cosim wrapper |
| model/ | the filter model, measurements, the tester procedure and its oscillator table |
| signoff/ | configuration, the copied limits, pending |
| tests/ | unit tests and planted faults |
| doc/ | datasheet and its generator, model, design review, design failures, crossings, tester procedure, CI time |
