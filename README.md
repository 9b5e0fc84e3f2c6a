# Nenro

Nenro is ratio-metric readout IP on SKY130 for a mode-localised MEMS sensor. It takes the two
transimpedance outputs of a mutually injection-locked resonator pair and returns a +/-1
bitstream whose mean is TM = (X1 - X2)/(X1 + X2), where X1 and X2 are the two amplitudes. The
division happens inside the loop of a second-order switched-capacitor delta-sigma modulator:
each channel is sampled at its own peak and trough, the input charge is C(X1 - X2) and the
feedback charge is +/-C(X1 + X2), so no reference voltage is needed and full scale is TM = +/-1.
The resonator is the clock, with one decision per resonator period.

The loop is a CIFF structure without the input-to-quantizer branch, NTF(z) = (z - 1)^2 /
(z^2 - 1.2z + 0.6), with b1 = 0.4, b2 = 0.5 and equal quantizer weights for y1 and y2. A
conversion is 256 decisions counted from the release of the integrators' reset.

## Block diagram

```
 in1 --+--> peak_detector --c1--+                        +--> bit
       |                        v                        |
       |                 phase_generator ---strobe-------+--> strobe
       |                        ^    | switch lines      |
 in2 --+--> peak_detector --c2--+    v                   |
       |                                                 |
       +--> integrator1 --y1--> integrator2 --y2--> quantizer
            (chopped OTA,                   +------------^
             switches, caps)          d back to integrator1
 pd --> bias --> bias currents, vcm_in1, vcm_in2, vcm_out, ready to every block
```

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| in1, in2 | input | resonator outputs, 0.47 to 1.33 V, 0.5 to 1 MHz |
| pd | input | high powers the IP down, resets the sequencer and shorts both integrators |
| bit | output | 1 for +1; changes only while strobe is low |
| strobe | output | rises one delay (about 5 ns) after bit is held, once per decision |

The circuit is hand-written SPICE in `design/`, one block a file: `bias`, `peak_detector`,
`phase_generator` (built from the cells of `gates.spice`), `tgate`, `ota`, `integrator1`,
`integrator2`, `quantizer` and the top level `nenro_core`. It uses only the kit's nfet_01v8,
nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas on every MOSFET
and estimated wire and bottom-plate loads.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated with ngspice
through `signoff` at the three corners of the specification. Whole-circuit figures come from
the 278 us Convert runs of `signoff sim signoff/nenro.toml BENCH --corner C`, run on
2026-12-20 with the committed design; block figures from the same day's `signoff run`.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| function_typical, Convert TM = +0.57 tm_error | <= 0.02 | 0.0238, missed | | |
| convert_pos tm_error | <= 0.02 | 0.0238 (mean 0.594) | 0.0238 | 0.0159 |
| convert_neg tm_error | <= 0.02 | 0.055 (mean -0.625) | 0.047 | 0.039 |
| follow tm_error | <= 0.02 | not measured | not measured | not measured |
| wake, first passing window after enable | <= 15 us | | 10.3 us | |
| sleep, power-down supply current | <= 1 uA | | | 0.10 uA |
| budget, active supply current at 1 MHz | <= 400 uA | 264 uA | | |
| settle, first integrator phase margin | >= 55 deg | 65.1 deg | 62.4 deg | 65.7 deg |
| stability_int2 | >= 55 deg | 66.4 deg | 66.7 deg | 65.2 deg |
| stability_cm1 | >= 45 deg | 95.5 deg | 99.9 deg | 93.4 deg |
| stability_cm2 | >= 45 deg | 90.6 deg | 91.3 deg | 90.4 deg |
| startup, bias settling | <= 5 us | 1.27 us | 1.64 us | 1.21 us |
| power_on_strobes, strobes after a supply ramp with pd low | >= 6 | 8 | 8 | 8 |
| int1_transfer, step error per channel and decision | <= 1 % | 0.19 % | 0.54 % | 0.56 % |
| tgate_ron, switch on-resistance 0.47 to 1.33 V | <= 2 kOhm | 1.29 kOhm | 14.3 kOhm | 0.64 kOhm |
| detector_ratio, sampled-ratio error at 1 MHz | <= 0.004 | 0.0023 | 0.0025 | 0.0021 |
| detector_skew, at 500 kHz | <= 1 ns | 2.41 ns | 2.06 ns | 2.57 ns |
| sequencer_faults, edges deleted and added | 0 | 0 | | |

The whole-circuit runs also print the worst 256-decision sliding window, the peak y1 and y2
and the shortest time from a change of bit to the next rising strobe:

| Run | Worst window | Peak y1 | Peak y2 | Bit to strobe |
|---|---|---|---|---|
| convert_pos, typical | 0.0238 | 0.49 V | 0.47 V | 10.0 ns |
| convert_pos, slow | 0.0238 | 0.46 V | 0.44 V | 15.3 ns |
| convert_pos, fast | 0.0159 | 0.56 V | 0.53 V | 7.9 ns |
| convert_neg, typical | 0.0628 | 0.46 V | 0.44 V | 10.0 ns |
| convert_neg, slow | 0.055 | 0.42 V | 0.47 V | 15.2 ns |

The Convert mean sits 0.016 to 0.055 beyond TM in every run so far. An earlier state of the
same circuit, before the power-down, delay and latch-race fixes, gave 0.0081 at the typical
corner, so one of those changes moved it; which one is not found yet, and the rows are
listed in `signoff/pending`.

The model, resolve, decimator and flow rows have no bench yet. The plot shows the typical
Convert run: y1 and y2 above, and the running mean of the decisions from the release of the
integrators' reset below (schematic, run of 2026-12-20).

![Typical Convert run](doc/convert_typical.png)

## Use

You need ngspice 45, the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, scipy and pytest,
make, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make convert` | runs the typical Convert bench and prints its figures |
| `make test` | unit tests, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim BENCH=follow CORNER=slow` | any bench at one corner |

`.ci/run` installs what the checks use and calls `make test`.

## Simulation time

Every whole-circuit deck caps the time step at 4 ns, because ngspice's own step control lets
a fast logic sequence pass inside one step and a latch then settles to the solver's start
point. The sequencer's shortest pulse lasts about 9 ns, two steps. A whole-circuit time
point costs about 10 ms with 1,100 MOSFETs, each with the kit's body-resistance network, so
a 256-cycle run is far over the plan's 10 minutes on one core.

| Run | Simulated time | Wall time | Conditions |
|---|---|---|---|
| ten-cycle Convert, typical (`make time-ten`) | 16 us | 166 s | 2 ns cap, three other runs on the machine |
| ten-cycle Convert, slow | 16 us | 127 s | as above |
| ten-cycle Convert, fast | 16 us | 143 s | as above |
| 278 us Convert, each corner | 278 us | over 80 min | 2 ns cap, six runs at once |

The plan allows 10 minutes for a 256-cycle run at the slow corner; these runs take about
eight times as long. What limits them is the 2 ns cap, about 140,000 time points a run, at
about 30 ms a point for 1,100 MOSFETs. The Follow bench simulates 540 us and needs about two
hours, more than CI can give one run, so CI stops it after 20 minutes and its row stays
pending.

`.ci/run` gives each Convert run 110 minutes. A pre-submission CI run, with a 4 ns cap that
was later dropped, took 46 minutes for the sign-off's bench runs; with the 2 ns cap the
whole CI is expected to take about 90 minutes, set by the Convert runs.

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that
is not built yet, with its measured value or its reason; `make test` prints it. In short:

- function_typical, convert_pos and convert_neg: the Convert mean is off by 0.016 to 0.055;
- follow: not measured in CI, because the run needs about two hours;
- tgate_ron at the slow corner (14.3 kOhm) and detector_skew (2.1 to 2.6 ns), from the plan's
  block budgets;
- not built yet: the model and its rows, the resolve bench, the decimator and its flow, the
  drawn first integrator, the second circuit fault, the layout and logic faults, and the sweep
  of the channel phase.
