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
`phase_generator` (built from the cells of `gates.spice`), `tgate` (the sampling switch),
`tgate_small` (every other switch), `ota`, `integrator1`, `integrator2`, `quantizer` and the
top level `nenro_core`. It uses only the kit's nfet_01v8,
nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas on every MOSFET
and estimated wire and bottom-plate loads.

## Sequencer

The sequencer (`phase_generator`) turns the two comparator outputs into the switch lines, and
line drivers give every line both polarities, so each switch is two devices. Each channel
takes a peak when its comparator falls after it has been high since the last blank, and a
trough when the comparator rises with the peak held through its blank. The top-plate line
opens at once and the bottom-plate line a few nanoseconds later, through a driver whose
falling edge is delayed. A complete pair requests a transfer. A mutex grants one channel at a
time while the other channel is idle and no strobe runs; a channel that has already
transferred in the current cycle waits for the decision. A transfer lasts one period of a
shared ramp timer, and its switches close about 2.5 ns after the grant, so the integrators'
reset and the other channel's transfer switches have opened first.

Each channel retracks a fixed time after its own trough capture, from a ramp timer that
starts at the capture, or at the end of its own transfer if that comes later, so that both
channels retrack at the same phase of their own input whichever waited. A pair that would
wait on a channel with nothing under way is dropped at the same point. Every capture and
retrack starts a blank of about 100 ns from a timer of its own. When both channels have
transferred, dec starts the quantizer. The strobe ends the cycle a few nanoseconds in; the
chopper's master latch takes the new state while the decision runs and its slave passes it
on then, and the second integrator transfers for one timer period. Its sampling pair
reconnects to y1 after its own transfer, once the first integrator is idle.

| Interval at typical (schematic, 22 us whole-circuit run) | Value |
|---|---|
| trough capture to retrack | 235 ns |
| blank after a peak capture, after a retrack | 100 ns each |
| transfer | 86 ns |
| grant to transfer switches closed | 2.4 ns |
| end of a transfer to the next grant | 4.4 ns |
| dec to strobe | 35 ns |
| strobe width | 5.7 ns |

Every loop in which a latch's output ends its own set or clear input runs through a node that
one step of the solver cannot move: a ramp timer, a blank timer, or a lag cell of a few
nanoseconds. Each latch carries 10 fF on its state nodes, and the decks damp the trapezoidal
rule (xmu = 0.4). `doc/failures.rst` records the runs that showed why each is needed.

The sequencer has SEQLOGIC MOSFETs in its logic and SEQDRV in its line drivers, against the
plan's 300 besides the drivers (the first circuit's had 580 in all).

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

Every figure below is from the schematic (no layout is drawn yet), simulated with ngspice at
the three corners of the specification by `signoff run signoff/nenro.toml` in the CI run of
2026-12-21 on a clean clone (commit 8e2a2d6, the same circuit as now). The follow row was run
once outside CI at each corner, from the deck that `signoff sim` writes, with the sign-off's
ngspice settings.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| function_typical, Convert TM = +0.57 | <= 0.02 | 0.0159 | | |
| convert_pos, tm_error (mean) | <= 0.02 | 0.0159 (0.5859) | 0.0081 (0.5781) | 0.0159 (0.5859) |
| convert_neg, tm_error (mean) | <= 0.02 | 0.0003 (-0.5703) | 0.0075 (-0.5625) | 0.0081 (-0.5781) |
| follow, tm_error (mean), outside CI | <= 0.02 | 0.0081 (0.5781) | 0.0159 (0.5859) | 0.0159 (0.5859) |
| wake, first passing window after enable | <= 15 us | | 4.86 us | |
| sleep, power-down supply current | <= 1 uA | | | 0.100 uA |
| budget, active supply current at 1 MHz | <= 400 uA | 273.5 uA | | |
| settle, first integrator phase margin | >= 55 deg | 65.2 deg | 62.4 deg | 65.7 deg |
| stability_int2 | >= 55 deg | 66.4 deg | 66.7 deg | 65.2 deg |
| stability_cm1 | >= 45 deg | 95.5 deg | 99.9 deg | 93.4 deg |
| stability_cm2 | >= 45 deg | 90.6 deg | 91.3 deg | 90.4 deg |
| startup, bias settling | <= 5 us | 1.27 us | 1.90 us | 1.21 us |
| power_on_strobes, strobes after a supply ramp with pd low | >= 6 | 8 | 8 | 8 |
| int1_transfer, step error per channel and decision | <= 1 % | 0.19 % | 0.54 % | 0.56 % |
| tgate_ron, switch on-resistance 0.47 to 1.33 V | <= 2 kOhm | 1.29 kOhm | 14.3 kOhm, missed | 0.64 kOhm |
| detector_ratio, sampled-ratio error at 1 MHz | <= 0.004 | 0.0023 | 0.0025 | 0.0021 |
| detector_skew, at 500 kHz | <= 1 ns | 2.41 ns, missed | 2.06 ns, missed | 2.57 ns, missed |
| sequencer_faults, edges deleted and added | 0 | 0 | | |

The Convert runs split their error at its source. sampled_tm is the TM of the voltages across
the sampling capacitors at each top-plate opening, and the replayed mean is that of the ideal
loop fed those sampled values from the same reset. The lags run from each source's extreme to
the top-plate opening, and the skew is the largest difference of the two channels' lags in
one decision.

| Run | Sampled TM (error) | Replayed mean (transfer error) | Transfers per decision | Lags ch1, ch2 | Skew | Worst window | Peak y1, y2 | Bit to strobe |
|---|---|---|---|---|---|---|---|---|
| convert_pos, typical | 0.5723 (0.0023) | 0.5781 (0.0078, missed) | 1, missed | 93.8, 94.9 ns | 2.8 ns | 0.0159 | 0.51, 0.56 V | 10.1 ns |
| convert_pos, slow | 0.5768 (0.0068, missed) | 0.5859 (0.0078, missed) | 0 | 108.9, 110.2 ns | 341 ns | 0.0081 | 0.51, 0.53 V | 15.8 ns |
| convert_pos, fast | 0.5695 (0.0005) | 0.5781 (0.0078, missed) | 0 | 79.1, 80.7 ns | 297 ns | 0.0159 | 0.52, 0.57 V | 7.8 ns |
| convert_neg, typical | -0.5735 (0.0035) | -0.5703 (0) | 0 | 95.0, 93.8 ns | 2.9 ns | 0.0081 | 0.48, 0.46 V | 10.1 ns |
| convert_neg, slow | -0.5631 (0.0069, missed) | -0.5625 (0) | 1, missed | 110.1, 109.5 ns | 343 ns | 0.0075 | 0.41, 0.38 V | 15.3 ns |
| convert_neg, fast | -0.5752 (0.0052, missed) | -0.5781 (0) | 0 | 80.7, 79.3 ns | 698 ns | 0.0159 | 0.50, 0.49 V | 7.6 ns |

Each detector now has its own reference, so the sample instants no longer follow the other
channel: the small channel's median lag is within 1.5 ns of the large channel's at every
corner. At the slow corner the sampled TM still misses its 0.004 budget, because the small
channel samples mid-range, where the sampling switch's on-resistance reaches 14.3 kOhm. The
circuit's decisions and the replayed ones differ by at most one decision pair (2/256), which
already exceeds the 0.007 transfer budget. Which runs show that pair follows the solver's
steps: the same decks run with ngspice's default settings gave 0 at +0.57 and 0.0078 at
-0.57. A few transfers a run carry a pair captured at the wrong instant (the skews of 297 to
698 ns), and three runs hold one decision with two transfers of one channel, so the sequencer
still has a race (design review finding 23).

The short mismatch benches run 20 fixed-seed samples at each corner (`signoff sim ... --samples
20`, 2026-12-21); the sign-off runs their samples at typical only. Their figures are the
ones the loop model will read.

| Row | Limit (3 sigma) | Typical | Slow | Fast |
|---|---|---|---|---|
| mismatch_detector1_offset | 1.5 mV | 7.95 mV, missed | 7.85 mV, missed | 8.14 mV, missed |
| mismatch_detector2_offset | 1.5 mV | 10.07 mV, missed | 9.73 mV, missed | 10.52 mV, missed |
| mismatch_detector_skew_1mhz | 1 ns | 3.69 ns, missed | 4.59 ns, missed | 3.05 ns, missed |
| mismatch_detector_skew_500khz | 1 ns | 4.05 ns, missed | 4.83 ns, missed | 3.66 ns, missed |
| mismatch_int1_chopped_offset | 0.001 | 0.00124, missed | 0.00021 | 0.00134, missed |
| mismatch_caps_pos, capacitor ratios at +0.6 | 0.002 | 0.00045 | 0.00045 | 0.00046 |
| mismatch_caps_neg, capacitor ratios at -0.6 | 0.002 | 0.00050 | 0.00050 | 0.00050 |
| mismatch_strongarm_offset | 20 mV | 19.65 mV | 19.08 mV | 20.06 mV, missed |

The model, resolve, decimator and flow rows have no bench yet. The plot shows the typical
Convert run: y1 and y2 above, and the running mean of the decisions from the release of the
integrators' reset below (schematic, 278 us run of 2026-12-21).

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
  that decision holds two transfers of each channel. A rerun of the same deck with every node
  saved (and the run's own `.spiceinit`, without which the steps differ) shows one 1.1 ns solver
  step across the rising edge of dec, at whose end both done latches, the chopper latch, the
  second integrator's transfer latch and a peak latch had moved with none of their inputs
  active. A 1 ns or 0.5 ns step cap, or chgtol = 1e-16, passes the case. Note that the
  sign-off judges this row at the typical corner only.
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
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI |
| `make alpha-sweep` | 40-decision whole-circuit runs over the phase between the channels, outside CI |
| `make cap-check` | the 40-decision run at step caps of 4, 5 and 8 ns against half of each, outside CI |

`.ci/run` installs what the checks use and calls `make test`. The plot above is made by
`doc/plot_convert.py` from a Convert run's `whole.txt` (it needs matplotlib).

## Simulation time

Every whole-circuit deck caps the time step at 2 ns (`tmax` in `benches/whole_circuit.inc`),
because ngspice's own step control lets a fast logic sequence pass inside one step and a latch
then settles to the solver's start point. The whole circuit has about 1,200 MOSFETs, 580 of
them in the sequencer, each with the kit's body-resistance network.

| Run | Simulated time | Time points | Newton iterations | Analysis time | Conditions |
|---|---|---|---|---|---|
| convert_pos, typical | 278 us | 205,451 | 961,052 | 5,688 s | the CI run of 2026-12-21, with three 540 us runs beside it on 8 cores |
| convert_pos, slow | 278 us | 198,199 | 927,251 | 5,555 s | as above |
| convert_pos, fast | 278 us | 214,521 | 996,881 | 5,904 s | as above |
| convert_neg, typical | 278 us | 206,671 | 972,699 | 5,767 s | as above |
| convert_neg, slow | 278 us | 198,551 | 941,867 | 5,483 s | as above |
| convert_neg, fast | 278 us | 215,051 | 1,001,361 | 6,000 s | as above |
| follow, typical | 540 us | 334,773 | 1,321,652 | 7,178 s | outside CI, beside the CI run |
| follow, slow | 540 us | 330,112 | 1,321,525 | 7,552 s | as above |
| follow, fast | 540 us | 351,145 | 1,387,786 | 7,268 s | as above |
| convert_short, typical, 2 ns cap | 47 us | 34,095 | 156,981 | 981 s | `make cap-check`, five runs at once beside other work |

The plan allows 20 minutes for a 278 us run at the slow corner on one core (10 minutes as a
goal); these runs took 91 to 100 minutes each in that CI run, so the budget is missed. What
limits them is the number of devices and of switching events, not the step control: a larger
cap cuts the points but
few iterations (`make cap-check`: 34,095, 24,758 and 19,354 points and 156,981, 132,383 and
117,438 iterations at 2, 4 and 8 ns). A smaller sequencer is the planned cure and is not built
yet.

`make cap-check` of 2026-12-21 compared the sample instants and sampled values of the
40-decision run at each larger cap with half of it. Each pair differs: at 4 ns against 2 ns,
at 5 ns against 2.5 ns and at 8 ns against 4 ns some top plate opens about 500 to 1,000 ns
away from its counterpart, because the sequence itself moves (a capture goes to another cycle
or a transfer carries a wrong pair). The cap therefore stays at 2 ns.

CI runs on 8 cores and gives each Convert run 110 minutes. The Follow bench needs about two hours
beside the other runs, more than one CI run can have, so CI stops it after 20 minutes and its row stays
pending. The CI run of 2026-12-21 took 100 minutes with three 540 us runs beside it, which misses the
specification's aim of 30 minutes; its Convert runs took 91 to 100 minutes against the 110
that `signoff/nenro.toml` gives them.

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that
is not built yet, with its measured value or its reason; `make test` prints it. In short:

- the sampled TM at the slow corner (0.0068 and 0.0069) and at fast at -0.57 (0.0052), mostly
  from the sampling switch's on-resistance (tgate_ron, 14.3 kOhm at slow);
- the transfer error at +0.57 (one decision pair, 0.0078), and one decision with two transfers
  of a channel at +0.57 at typical and at -0.57 at slow, with the sequencer's race at ff,
  1.7 V, 85 C;
- follow: not measured in CI, because the run takes longer than CI can give it;
- detector_skew (2.1 to 2.6 ns), and the detector offset and skew under mismatch;
- the first integrator's chopped zero-input drift under mismatch at typical;
- not built yet: the model and its rows, the resolve bench, the decimator and its flow, the
  drawn first integrator, the second circuit fault, and the layout and logic faults.
