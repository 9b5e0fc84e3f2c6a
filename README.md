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
 pd --> bias --> bias currents, vcm_in1, vcm_in2, vref1, vref2, vcm_out, ready to every block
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

## References

The bias block makes five references at half the supply, each from its own res_high_po
divider with MIM decoupling split between the rails, so that no reference is shared between
the two channels and no detector reference carries a switched load. A low-resistance start-up
divider charges all five until ready rises.

| Reference | Load | Divider | Thevenin resistance | Decoupling | Current at 1.8 V |
|---|---|---|---|---|---|
| vcm_in1 | channel 1 sampling top plates | 2 x 120 kOhm | 60 kOhm | 12 pF | 7.5 uA |
| vcm_in2 | channel 2 sampling top plates | 2 x 120 kOhm | 60 kOhm | 12 pF | 7.5 uA |
| vref1 | detector 1 differentiator and preamplifier | 2 x 192 kOhm | 96 kOhm | 8 pF | 4.7 uA |
| vref2 | detector 2 differentiator and preamplifier | 2 x 192 kOhm | 96 kOhm | 8 pF | 4.7 uA |
| vcm_out | OTA common mode, second integrator and quantizer top plates | 2 x 192 kOhm | 96 kOhm | 12 pF | 4.7 uA |

The sampling capacitors pull each vcm_in by a ripple in proportion to their own channel's
amplitude (115 and 31 mV peak to peak in the startup bench at TM = 0.57), so the ripple scales
both samples of a channel alike and cancels in the ratio. Each detector's own differentiator
current moves its vref in the same way.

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

## Corner crossings

The block benches are also run once, outside CI, at four corners that cross the
specification's ranges of supply, temperature and passives. `benches/crossings.toml` includes
the sign-off configuration, so it has the same cells, benches and rows, and adds only these
corners. CI never reads it, because `make test` runs only the configurations in `signoff/`.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.7 V | -40 C | typical |
| fast_hot_low | ff | 1.7 V | 85 C | typical |
| ss_passives_low | ss | 1.8 V | 27 C | low |
| ff_passives_high | ff | 1.8 V | 27 C | high |

The passive crossings stay at the nominal supply and temperature to show the passives alone,
since the first two crossings already reach the ends of supply and temperature.
Note that slow_cold differs from the sign-off's slow corner only in its typical passives.

`make crossings` runs each block's shortest bench at every crossing, two simulations at a
time, and prints every figure with the verdict of each row. The whole-circuit benches are
not run there. The figures below are from the schematic, from the `make crossings` run of
2026-12-21 at commit 0d7c03e, which took 990 s with other simulations on the machine.

| Block | Bench | Row | Limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| bias | startup | startup | <= 5 us | 1.55 us | 1.29 us | 1.34 us | 1.45 us |
| peak_detector | detector | detector_ratio | <= 0.004 | 0.0016 | 0.0023 | 0.0018 | 0.0035 |
| peak_detector | detector | detector_skew | <= 1 ns | 2.44 ns, missed | 2.34 ns, missed | 2.60 ns, missed | 2.38 ns, missed |
| tgate | tgate | tgate_ron | <= 2 kOhm | 14.3 kOhm, missed | 0.92 kOhm | 1.90 kOhm | 0.93 kOhm |
| ota, integrators | settle | settle | >= 55 deg | 61.0 deg | 68.5 deg | 62.5 deg | 67.7 deg |
| ota, integrators | stability | stability_int2 | >= 55 deg | 64.6 deg | 70.6 deg | 63.5 deg | 69.0 deg |
| ota, integrators | stability | stability_cm1 | >= 45 deg | 99.4 deg | 95.5 deg | 96.2 deg | 94.8 deg |
| ota, integrators | stability | stability_cm2 | >= 45 deg | 91.2 deg | 90.5 deg | 90.6 deg | 90.6 deg |
| ota, integrators | int1_transfer | int1_transfer | <= 1 % | 0.32 % | 0.25 % | 0.14 % | 0.31 % |
| sequencer, quantizer | sequencer | sequencer_faults | 0 | 0 | 1, missed | 0 | 0 |

Three rows are missed at the crossings. The design is not changed for them here.

- sequencer_faults at fast_hot_low: one decision of 37 is wrong, in the 180 degree
  case. Channel 2 transfers at 9.83 us and no strobe follows. Channel 1 then skips its next
  transfer, channel 2 transfers again at 10.83 us, and the next strobe comes at 11.49 us, so
  that decision holds two transfers of each channel. A second `signoff sim` at this corner
  gives the same figure. The same deck run for the 180 degree case alone, or with more nodes
  saved, takes slightly different time steps (7,184 against 7,146 points in that case) and
  makes every decision correctly. The outcome therefore rests on the solver's step sequence,
  which points to a race in the decide path (the done latches, dec or the quantizer's decide
  sequence) at ff, 1.7 V and 85 C rather than to a wrong sequence. The node that decides it is
  not found yet. Note that the sign-off judges this row at the typical corner only.
- tgate_ron at slow_cold: 14.3 kOhm, the same figure as at the sign-off's slow corner, because
  the bench's DC sweep holds no resistor or capacitor. At ss, 1.7 V and -40 C both devices
  are near threshold in mid-range, as listed in `signoff/pending`.
- detector_skew at every crossing: 2.34 to 2.60 ns at 500 kHz, close to the 2.06 to 2.57 ns of
  the sign-off corners and for the same reason, listed in `signoff/pending`.

Two rows hold with little margin. tgate_ron at ss_passives_low is 1.90 kOhm, at ss and
1.8 V. detector_ratio at ff_passives_high is 0.0035, the highest of the seven corners
(`signoff sim signoff/nenro.toml detector` on the same day gave 0.0023 at typical, 0.0025 at
slow and 0.0021 at fast), and its referred threshold is also the highest (0.66 mV). Its cause is not
analysed yet. One candidate is the preamplifiers' poly load resistors, whose high corner
slows each stage, so more of the comparator delay follows the input slope.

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
