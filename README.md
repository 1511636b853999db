# orcbiquad

orcbiquad is a programmable, fully differential Gm-C bandpass biquad for the receive
channel of an ultrasonic flow meter, on SKY130 1.8 V devices. It is centred at
2.0 MHz with a Q of 3 and unity peak gain. The centre frequency is tuned by switching
unit transconductors in the two integrators, four to eight units each. A test mode
turns the filter into an oscillator and counts its frequency against a 1 MHz clock, so
a production tester can choose the tuning code without an AC sweep.

```
                    tune3[3:0]                        tune4[3:0]
                        |                                 |
  inp ----+      +------v------+    node 2      +---------v---+
          | Gm1  |  Gm3, 8 x   |   (v2p, v2n)   |  Gm4, 8 x   |
  inn ----+--->  |  unit + C2  |--------------->|  unit + C1  |--+  inputs crossed
             |   +-------------+                +-------------+  |
             |          ^                                        |
             v          |           node 1 (outp, outn)          |
     outp, outn <-------+----------------------------------------+
             |   Gm2, inputs crossed (damping)   cmfb on each node
             |   ngm, preset (test mode)         bias (constant gm, vcm)
             +-> comparator --> comp --> orcbiquad_ctrl --> count[9:0],
                                  osc_en, preset <--   count_valid, osc_fail
```

H(s) = (gm1/C1) s / (s^2 + (gm2/C1) s + gm3 gm4/(C1 C2)), so Q = sqrt(gm3 gm4)/gm2 and
the peak gain is gm1/gm2. Each integrator holds eight units of about 9 uS onto
about 4.3 pF differential. Units 0 to 3 are always on and units 4 to 7 follow the
thermometer pins, nominal 0011.

## Results

Figures at tt_027C_1v80 from the transistor-level schematic (no layout is drawn yet),
from the run `signoff run signoff/orcbiquad.toml`, which `make test` makes. One bench
at one corner is `signoff sim signoff/orcbiquad.toml BENCH --corner tt_027C_1v80 --samples 0`.

| Figure | Bench | Limit | Schematic, tt |
|---|---|---|---|
| f0, nominal code | ac | 1.9 to 2.1 MHz | 2.017 MHz |
| Q | ac | | 3.01 |
| Peak gain | ac | | -0.08 dB |
| f0 at 4 and 4 units / nominal | tune | at most 0.67 | 0.6677 |
| f0 at 8 and 8 units / nominal | tune | at least 1.33 | 1.3319 |
| Largest tuning step | tune | at most 12 % | 11.77 % |
| Output noise, 100 kHz to 10 MHz | noise | at most 250 uV rms | 185 uV rms |
| HD3 at f0, 100 mVpp in | hd3 | at most -40 dBc | -64.9 dBc |
| Supply current, test off | idd | at most 100 uA | 80.6 uA |
| Comparator toggling after test_en | osc | at most 20 us | 4.14 us |
| Oscillation amplitude | osc | 80 to 130 mV | 102 mV |
| Common-mode phase margin, node 1 and 2 | cmfb | at least 45 deg | 80.0, 78.1 deg |
| Common modes after power-up, 4 and 8 units | powerup | at most 50 mV | 12.8 mV |
| Bias settled after a 1 us ramp | bias | at most 10 us | 0.34 us |
| Sense-network loss against gm2 | sense | at most 3 % | 2.46 % |
| Test-mode count, nominal code | trim | | 125, chosen code (6, 6) |
| Count against AC f0 | trim | at most 5 % | 3.15 % (k_osc = 1) |
| f0 at the chosen code | trim | 1.7 to 2.3 MHz | 2.017 MHz |

Over the three corners the same run gives f0 at the chosen code from 2.017 to 2.071 MHz
and a count error from 2.7 to 3.8 %. Rows not met yet, at every corner and with
mismatch, are listed with their figures in signoff/pending.

![Bandpass response](doc/ac_response.png)

The model, the logic's OpenROAD flow and the drawn Gm3 array are not built yet and
are listed in signoff/pending too.

## Use

```
make run     # builds the logic for ngspice, then the ac and trim benches at typical
make test    # logic testbench, unit tests, then signoff run on every configuration
```

`make sim BENCH=osc CORNER=ss_n40C_1v62` runs one bench at one corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines,
together with ngspice 45 with its Icarus shim, Icarus Verilog and the SKY130 kit under
PDK_ROOT. `make test` runs `signoff run` on each configuration in signoff/. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on signoff/pending.

## Files

| Folder | Contents |
|---|---|
| cells/ | gm_unit, gm_integrator, cmfb, ngm, bias, comparator |
| top/ | the analog top level and the bench transducer model |
| rtl/ | orcbiquad_ctrl, its synchroniser and its testbench |
| benches/ | ngspice decks, the trim command, measurements, d_cosim wrapper |
| model/ | measurements and the tester procedure |
| signoff/ | configuration, the copied limits, pending |
| tests/ | unit tests and planted faults |
| doc/ | datasheet, design review, design failures |
