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
| strobe | output | rises after bit is held, once per decision (the interface asks 2 ns; see Results) |

The circuit is hand-written SPICE in `design/`, one block a file: `bias`, `peak_detector`,
`phase_generator` (built from the cells of `gates.spice`), `tgate` (the sampling switch),
`tgate_small` (every other switch), `ota`, `integrator1`, `integrator2`, `quantizer` and the
top level `nenro_core`. `ota` holds only the OTA's devices (the cell `ota_devices`), because
the layout comparison of the drawn integrator1 accepts no ideal element, and `ota_wired`
adds the OTA's wire and MIM bottom-plate estimates for its schematic copies (integrator2 and
the loop benches). It uses only the kit's nfet_01v8,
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
wait on a channel with nothing under way is dropped at the same point. Each peak capture
starts a blank from a long timer of its own and each retrack one from a short timer, so the
kick of a capture or a retrack through the differentiator is never taken for an edge. When
both channels have
transferred, dec starts the quantizer. The strobe ends the cycle a few nanoseconds in; the
chopper's master latch takes the new state while the decision runs and its slave passes it
on then, and the second integrator transfers for one timer period. Its sampling pair
reconnects to y1 after its own transfer, once the first integrator is idle.

| Interval | Made by | At typical |
|---|---|---|
| trough capture to retrack | the long ramp timer (tmrl) | 235 ns |
| blank after a peak capture | a long ramp timer of its own | as the retrack timer |
| transfer | the short ramp timer (tmr), shared | 86 ns |
| blank after a retrack | a short ramp timer of its own | as the transfer timer |
| grant to transfer switches closed | a rising-edge lag cell (lagr) | 2.4 ns |
| end of a transfer to the next grant | a falling-edge lag cell (lagf) | 4.4 ns |
| dec to strobe | the quantizer's three lag cells, the StrongARM and two lag cells | 35 ns with one strobe lag cell, about 3 ns more now |
| strobe width | a lag cell and the quantizer's reset | 5.7 ns |

The figures were read from a 22 us whole-circuit run at typical (schematic) with the same
timer and lag cells. The blanks were then made by one symmetric delay and are not read here.

Every loop in which a latch's output ends its own set or clear input runs through a node that
one step of the solver cannot move: a ramp timer, a blank timer, or a lag cell of a few
nanoseconds. Each latch carries 10 fF on its state nodes, and the decks damp the trapezoidal
rule (xmu = 0.4). The done latch is set from the transfer line behind its lag cell, so no
step can set it before a grant has been held for 3 ns, and the mutex carries about 2 fF more
on one side, so two requests that rise in the same step are granted to the first channel. `doc/failures.rst` records the runs that showed why each is needed.

The sequencer has 477 MOSFETs in its logic and 171 in its 24 line drivers, against the plan's
300 besides the drivers; the first circuit's had 564 and 16, with an inverter inside every
switch instead. The logic is over budget because every handshake runs through a timer or a
lag cell of its own, and each channel has seven latches, three timers and two lag cells.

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

The last CI run (2026-12-21, commit 998949f, clean clone, about 112 minutes) simulated the first
integrator from its extraction in every bench that uses it. Four of its six Convert runs
(convert_pos at every corner and convert_neg at slow) had not finished after the bench's 110
minutes, so function_typical, convert_pos, wake and budget were not measured in it and stand
in `signoff/pending`. What it measured:

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| convert_neg, tm_error (mean) | <= 0.02 | 0.0081 (-0.5781) | not finished | 0.0081 (-0.5781) | extracted first integrator |
| sleep | <= 1 uA | | | 0.103 uA | schematic |
| settle, lowest phase margin | >= 55 deg | | 59.6 deg (lowest of three) | | schematic, no wire loads in the drawn cells |
| int1_transfer | <= 1 % | 0.67 % | 1.18 %, missed | 0.42 % | extracted |
| tgate_ron | <= 2 kOhm | 0.14 kOhm | 1.71 kOhm | 0.07 kOhm | schematic |
| detector_ratio | <= 0.004 | | 0.0025 (largest of three) | | schematic |
| detector_skew | <= 1 ns | | | 2.57 ns (largest), missed | schematic |
| mismatch_int1_chopped_offset | 0.001 | 0.00116, missed | | | extracted |
| convert_neg bit to strobe | >= 2 ns | 3.74 ns | | 2.94 ns | extracted |

Stability, startup, power_on_strobes, sequencer_faults, the capacitor and StrongARM mismatch
rows gave the same figures as in the CI run of commit 1cd7016 below. convert_neg at typical
read sampled_tm_error 0.0046, transfer_tm_error 0.0078 and no decision after a missed request;
at fast 0.0034, 0.0078 and one. The integrator's own configuration, `signoff run
signoff/integrator1.toml`, ended SIGNOFF PASS in the same run (DRC, LVS, its row and its
planted fault).

The tables below are from the CI run of commit 1cd7016, before the first integrator was drawn,
the strobe got its second lag cell and the mutex its tie-break.

| Row | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| function_typical, Convert TM = +0.57 | <= 0.02 | 0.0159 | | |
| convert_pos, tm_error (mean) | <= 0.02 | 0.0159 (0.5859) | 0.0153 (0.5547) | 0.0159 (0.5859) |
| convert_neg, tm_error (mean) | <= 0.02 | 0.0081 (-0.5781) | 0.0081 (-0.5781) | 0.0081 (-0.5781) |
| follow, tm_error, not measured in CI | <= 0.02 | | | |
| wake, first passing window after enable | <= 15 us | | 4.86 us | |
| sleep, power-down supply current | <= 1 uA | | | 0.102 uA |
| budget, active supply current at 1 MHz | <= 400 uA | 276.7 uA | | |
| settle, first integrator phase margin | >= 55 deg | 65.1 deg | 62.4 deg | 65.6 deg |
| stability_int2 | >= 55 deg | 66.4 deg | 66.7 deg | 65.2 deg |
| stability_cm1 | >= 45 deg | 95.2 deg | 99.4 deg | 93.2 deg |
| stability_cm2 | >= 45 deg | 90.6 deg | 91.3 deg | 90.4 deg |
| startup, bias settling | <= 5 us | 1.27 us | 1.90 us | 1.21 us |
| power_on_strobes, strobes after a supply ramp with pd low | >= 6 | 8 | 8 | 8 |
| int1_transfer, step error per channel and decision | <= 1 % | 0.14 % | 0.52 % | 0.11 % |
| tgate_ron, sampling switch 0.47 to 1.33 V | <= 2 kOhm | 0.15 kOhm | 1.63 kOhm | 0.07 kOhm |
| detector_ratio, sampled-ratio error at 1 MHz | <= 0.004 | 0.0023 | 0.0025 | 0.0021 |
| detector_skew, at 500 kHz | <= 1 ns | 2.41 ns, missed | 2.06 ns, missed | 2.57 ns, missed |
| sequencer_faults, edges deleted and added | 0 | 0 | | |

The Convert runs split their error at its source. sampled_tm is the TM of the voltages across
the sampling capacitors at each top-plate opening, and the replayed mean is that of the ideal
loop fed those sampled values from the same reset. The lags run from each source's extreme to
the top-plate opening, and the skew is the largest difference of the two channels' lags in
one decision. Bit to strobe is the shortest time from a change of bit to the next rising
strobe.

| Run | Sampled TM (error) | Replayed mean (transfer error) | Transfers per decision | Lags ch1, ch2 | Skew | Peak y1, y2 | Bit to strobe |
|---|---|---|---|---|---|---|---|
| convert_pos, typical | 0.5774 (0.0074, missed) | 0.5859 (0) | 1, missed | 94.5, 95.6 ns | 2.2 ns | 0.48, 0.46 V | 1.19 ns |
| convert_pos, slow | 0.5575 (0.0125, missed) | 0.5547 (0) | 9, missed | 110.2, 111.0 ns | 2.5 ns | 0.53, 0.45 V | 1.99 ns |
| convert_pos, fast | 0.5755 (0.0055, missed) | 0.5781 (0.0078, missed) | 1, missed | 80.2, 81.6 ns | 2.7 ns | 0.56, 0.51 V | 0.06 ns |
| convert_neg, typical | -0.5756 (0.0056, missed) | -0.5781 (0) | 0 | 95.7, 94.5 ns | 2.4 ns | 0.50, 0.47 V | 1.19 ns |
| convert_neg, slow | -0.5785 (0.0085, missed) | -0.5859 (0.0078, missed) | 8, missed | 111.5, 110.2 ns | 3.1 ns | 0.48, 0.42 V | 2.13 ns |
| convert_neg, fast | -0.5765 (0.0065, missed) | -0.5703 (0.0078, missed) | 1, missed | 81.5, 80.4 ns | 596 ns | 0.47, 0.38 V | 0.06 ns |

Every Convert row meets its limit, and the skew now stays within 3.1 ns in every run but one.
The redesigned sequencer still misses a channel's request now and then: the decision then
comes between the two channels' transfers and the waiting pair goes to the next cycle, nine
and eight times in 256 decisions at the slow corner. The sampled values read 0.0056 to 0.0125
away from the true TM, more than the 0.004 budget, and the cause is not traced yet. In that run
the strobe rose only 0.06 ns after bit changes at the fast corner, against the 2 ns of the
interface; a second lag cell has since fixed it (3.74 and 2.94 ns in the later CI run).

The short mismatch benches run 20 fixed-seed samples at each corner (`signoff sim ... --samples
20`, 2026-12-21); the sign-off runs their samples at typical only. Their figures are the
ones the loop model will read.

| Row | Limit (3 sigma) | Typical | Slow | Fast |
|---|---|---|---|---|
| mismatch_detector1_offset | 1.5 mV | 7.95 mV, missed | 7.85 mV, missed | 8.14 mV, missed |
| mismatch_detector2_offset | 1.5 mV | 10.07 mV, missed | 9.73 mV, missed | 10.52 mV, missed |
| mismatch_detector_skew_1mhz | 1 ns | 3.69 ns, missed | 4.59 ns, missed | 3.05 ns, missed |
| mismatch_detector_skew_500khz | 1 ns | 4.05 ns, missed | 4.83 ns, missed | 3.66 ns, missed |
| mismatch_int1_chopped_offset | 0.001 | 0.00057 | 0.00021 | 0.00134, missed |
| mismatch_caps_pos, capacitor ratios at +0.6 | 0.002 | 0.00045 | 0.00045 | 0.00046 |
| mismatch_caps_neg, capacitor ratios at -0.6 | 0.002 | 0.00050 | 0.00050 | 0.00050 |
| mismatch_strongarm_offset | 20 mV | 15.83 mV | 19.08 mV | 20.06 mV, missed |

The typical column of the chopped-offset and StrongARM rows is from the CI run above, after
the sampling switches were widened and the StrongARM's input pair went from 4 to 8 um. Their
slow and fast columns are from the first circuit and were not run again.

The model, resolve, decimator and flow rows have no bench yet. The plot shows the typical
Convert run: y1 and y2 above, and the running mean of the decisions from the release of the
integrators' reset below (schematic, the typical convert_pos run of the CI run of 2026-12-21,
plotted by `doc/plot_convert.py`).

![Typical Convert run](doc/convert_typical.png)

## First integrator layout

![First integrator layout](doc/integrator1_layout.png)

The first integrator is drawn by `layout/integrator1.py` with plain klayout.db shapes. The
script reads the schematic (the integrator, its OTA and both switches) and places every
device, so a change of size there is drawn on the next `make layout`. The MIM array sits at
the top, a routing channel in the middle, and three transistor rows at the bottom: regular
nfets, lvt nfets under one lvtn layer, and pfets in one n-well, each row with its own tap rail.

The 26 units of 0.5 pF form a 3 by 9 array inside a ring of 28 dummies, whose plates are tied
to a met3 frame on vss. The centre unit is a dummy too. Each 1 pF pair is point-symmetric
about the centre, and the two 2.5 pF caps are each other's point image, so every group has its
centroid on the centre. The top row of the map is drawn at the top:

| Row | Units, left to right |
|---|---|
| top | cint_p, cin_pk1, cint_n, cfb_pk1, cint_p, cfb_tr1, cint_n, cin_tr1, cfb_pk2 |
| middle | cint_n, cin_pk2, cfb_tr2, cin_tr2, dummy, cin_tr2, cfb_tr2, cin_pk2, cint_p |
| bottom | cfb_pk2, cin_tr1, cint_p, cfb_tr1, cint_n, cfb_pk1, cint_p, cin_pk1, cint_n |

Every net has one met3 track in the channel, and every device or capacitor terminal one met2
column down or up to it. A vss track lies between every two tracks, and each column of a top
plate, a summing node or an OTA input has a vss column on both sides. Without the column
shields the extracted integrator stepped 2.6 to 3.4 % short (see the failures, Layout).

`signoff run signoff/integrator1.toml` judges the block alone: DRC in the kit's KLayout deck
and Magic's full rules, LVS, extraction (capacitance only), one row and the planted layout
fault. In `signoff/nenro.toml` the cell has its layout key, so every bench that instantiates
integrator1 simulates the extraction, `settle` included (see Phase margin of the drawn
integrator below). The figures below are from runs on 2026-12-21 of the layout in commit
283e554 (the failures, Layout, give the earlier drawings).

| Figure | Extracted | Schematic | Run |
|---|---|---|---|
| DRC errors, KLayout and Magic | 0 | | `signoff run -j 2 signoff/integrator1.toml` |
| LVS | 162 devices and 47 ports match | | same |
| area | 137,070 um2 | | same |
| MOSFETs | 354 | 132 | same, in the extracted netlist |
| int1_alone err_pct_max (limit 1 %) | 0.423 typical, 0.668 slow, 0.366 fast | 0.042 typical | same; schematic from `signoff sim --schematic` |
| int1_transfer err_pct_max (limit 1 %) | 0.667 | 0.128 | `signoff sim signoff/nenro.toml int1_transfer --corner typical` |
| int1_transfer summing_cm_offset_mv | -45.1 | -42.5 | same |
| int1_transfer supply_ua | 131.2 | 129.3 | same |

After `ota` was split into its devices (`ota_devices`) and `ota_wired`, `signoff run -j 2
signoff/integrator1.toml` ended SIGNOFF PASS again on 2026-12-22, with the same drawn shapes,
162 devices and 47 ports matching, and int1_step from 0.366 % to 0.668 % (slow).

In int1_transfer on the extraction, channel 1's step at d = -1 in the third cycle is 0.4996 V
against 0.5024 V, and channel 2's at d = +1 in the first cycle -0.13764 V against -0.1376 V.
The extracted summing nodes carry about 0.56 pF of wiring each (0.41 pF of it to vss), and the
OTA outputs 0.24 pF.

### Phase margin of the drawn integrator

The extraction is flat, so the loop cannot be opened at the OTA inside it. The settle bench
therefore holds the switch lines of the extracted integrator1 at DC in one state, releases
the reset, and kicks y1 differentially with 10 fC a side through 20 fF from a 50 ps edge. The
20 fF is under 2 % of the load on y1. y1 then decays back to its level before the kick, and
`nenro.settling` fits the free response of a second-order system to the record from 1 to
17 ns after the kick. The fitted damping ratio gives the phase margin of the loop
wn^2/(s(s + 2 zeta wn)), PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). The first
nanosecond is left out because it holds the charge sharing between y1, the chopper switches
and the loads, which is much faster than the loop. The fit reads poles, not overshoot, so it
holds for the overdamped states too, and it fails when the second-order response misses the
record by more than 5 % rms.

The states are those of the schematic loop bench: hold with the second integrator sampling,
hold without it in both chopper states, and a transfer of each channel in both chopper
states, with the quantizer's summing load on y1 throughout. The figure is the lowest of the
seven. The diagnostic bench `settle_schematic` (no row, so CI does not run it) still opens
the schematic loop at the OTA outputs with `ota_wired`.

| Corner | settle, extracted (lowest state) | Closed-loop fit on the schematic | Open schematic loop |
|---|---|---|---|
| typical | 79.1 deg (hold) | 61.8 deg (hold) | 62.2 deg (hold) |
| slow | 74.6 deg (hold) | 59.7 deg (hold) | 59.5 deg (hold) |
| fast | 81.1 deg (hold) | | 62.6 deg (hold) |

The closed-loop fit agrees with the open loop on the schematic within 0.5 degrees, so the
difference from the drawn integrator is in the circuit. The extracted summing nodes carry
about 0.56 pF more than the schematic's, which lowers the feedback factor in hold, and the
OTA outputs carry 0.24 pF more, so the hold loop crosses over at a lower frequency. Every
state of the extraction is close to critical damping or beyond it (damping 0.94 to 1.7), and
a fit window that starts 0.4 ns earlier or later moves the lowest figure by less than 1 degree.
The schematic fit runs on `ota` without wire estimates, as `signoff sim --schematic` gives
it, and the open loop on `ota_wired`. The figures are from `signoff sim` runs on 2026-12-22.
The settle bench took 92 s at typical, 113 s at slow and 86 s at fast, two runs at a time.

With the wiring estimate back in `ota_wired`, the stability bench reads the following
(`signoff sim` on 2026-12-22). Without the estimates inside the OTA it read 0.1 degrees more
for int2 and up to 0.4 degrees more for cm1.

| Corner | stability_int2 (>= 55 deg) | stability_cm1 (>= 45 deg) | stability_cm2 (>= 45 deg) |
|---|---|---|---|
| typical | 66.3 deg | 95.6 deg | 90.6 deg |
| slow | 66.7 deg | 100.2 deg | 91.3 deg |
| fast | 65.1 deg | 93.5 deg | 90.4 deg |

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
| tgate | tgate | tgate_ron | <= 2 kOhm | 1.63 kOhm | 0.10 kOhm | 0.22 kOhm | 0.10 kOhm |
| ota, integrators | settle | settle | >= 55 deg | 61.0 deg | 68.5 deg | 62.5 deg | 67.7 deg |
| ota, integrators | stability | stability_int2 | >= 55 deg | 64.6 deg | 70.6 deg | 63.5 deg | 69.0 deg |
| ota, integrators | stability | stability_cm1 | >= 45 deg | 99.4 deg | 95.5 deg | 96.2 deg | 94.8 deg |
| ota, integrators | stability | stability_cm2 | >= 45 deg | 91.2 deg | 90.5 deg | 90.6 deg | 90.6 deg |
| ota, integrators | int1_transfer | int1_transfer | <= 1 % | 0.32 % | 0.25 % | 0.14 % | 0.31 % |
| sequencer, quantizer | sequencer | sequencer_faults | 0 | | 0 | | |

The tgate and sequencer rows were run again on 2026-12-21 after the sampling switch was
widened and the sequencer redesigned (`signoff sim benches/crossings.toml tgate` at all four
crossings, and `sequencer` at fast_hot_low, the crossing where the first sequencer failed);
the other rows are from the `make crossings` run above, with the first circuit's switches and
sequencer, and were not run again. The sequencer row was not run at the other crossings.

One row is missed at the crossings: detector_skew, 2.34 to 2.60 ns at 500 kHz, close to the
2.06 to 2.57 ns of the sign-off corners and for the same reason, listed in `signoff/pending`.

Two rows held with little margin in the first run. detector_ratio at ff_passives_high is
0.0035, the highest of the seven corners (`signoff sim signoff/nenro.toml detector` on the
same day gave 0.0023 at typical, 0.0025 at slow and 0.0021 at fast), and its referred
threshold is also the highest (0.66 mV). Its cause is not analysed yet. One candidate is the
preamplifiers' poly load resistors, whose high corner slows each stage, so more of the
comparator delay follows the input slope.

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
| `make layout` | draws the first integrator into `build/gds/integrator1.gds`; `make test` runs it first |
| `make picture` | redraws `doc/integrator1_layout.png` from that layout |

The layout script needs KLayout's Python module, which `make` takes from the interpreter in
`$PYTHON_EXE` when it is set. `.ci/run` installs what the checks use and calls `make test`. The plot above is made by
`doc/plot_convert.py` from a Convert run's `whole.txt` (it needs matplotlib).

## Simulation time

Every whole-circuit deck caps the time step at 2 ns (`tmax` in `benches/whole_circuit.inc`)
and damps the trapezoidal rule (xmu = 0.4). The whole circuit has 1,146 MOSFETs (counting
multipliers), 648 of them in the sequencer (171 of those in its line drivers), each with the
kit's body-resistance network.

| Run | Simulated time | Time points | Newton iterations | Analysis time | Conditions |
|---|---|---|---|---|---|
| convert_pos, typical | 278 us | 224,646 | 989,930 | 4,034 s | the CI run of 2026-12-21, eight runs at once on 8 cores |
| convert_pos, slow | 278 us | 230,287 | 1,112,605 | 4,136 s | as above |
| convert_pos, fast | 278 us | 207,262 | 964,746 | 3,611 s | as above |
| convert_neg, typical | 278 us | 207,148 | 896,194 | 3,554 s | as above |
| convert_neg, slow | 278 us | 230,137 | 1,077,140 | 4,143 s | as above |
| convert_neg, fast | 278 us | 199,499 | 909,241 | 3,521 s | as above |
| convert_short, typical | 47 us | 36,570 | 157,583 | 261 s | `signoff sim` of 2026-12-21, the three corners at once beside three other runs on 8 cores |
| convert_short, slow | 47 us | 37,511 | 176,883 | 273 s | as above |
| convert_short, fast | 47 us | 34,112 | 155,115 | 239 s | as above |
| convert_short, typical, first circuit | 47 us | 34,095 | 156,981 | 981 s | `make cap-check` of 2026-12-21, five runs at once |

The redesigned sequencer and the two-device switches cut the time per point about four times,
at about the same number of points. The plan allows 20 minutes for a 278 us run at the slow
corner on one core (10 minutes as a goal). Scaled from the 47 us run above, the slow Convert
run needs about 27 minutes with six runs on the machine, but in CI, with eight runs at once,
the Convert runs took 59 to 69 minutes (the first circuit's took 91 to 100), so the budget is
missed. Per point they cost 16 to 18 ms there against 7 ms in the 47 us runs.

The step cap is still 2 ns. On a 22 us run at typical (alpha = 30 degrees), 2 ns gave 15,852
points in 217 s with one transfer of each channel per decision. At 4 ns (9,377 points, 96 s) a
done latch set itself in every cycle, so each decision came before the second channel's
transfer, and at 8 ns (7,475 points, 96 s) strobes were missed. chgtol = 1e-15 with the same
caps took 282 and 261 s and failed in the same way. `make cap-check` was not rerun.

The first integrator is simulated from its extraction, 354 MOSFETs and 1,619 capacitors
where the schematic has 132 MOSFETs. On 12 us runs at typical (three at once beside five
other runs, 2026-12-21) the extraction took 214 s, the same extraction without its
capacitors 192 s and the schematic 166 s, at 8,204 to 8,280 points each, so it costs about
1.3 times the run time. Latches with weak keepers, which remove the solver's latch swaps
(`doc/failures.rst`), cost about 1.25 times more again and are not merged, because the slow
Convert run would then need about two hours.

ngspice's device bypass (`bypass=1`) stays on. In one 26 us run at alpha = 0 both transfer
latches set together with no grant, and the same run with bypass off was clean, but bypass
off did not remove the missed requests at the slow corner (below) and made the 47 us runs 1.4
times slower (354, 383 and 359 s).

CI runs on 8 cores and gives each Convert run 110 minutes. With the extracted first
integrator, convert_neg took 6,161 s at typical and 6,521 s at fast in the CI run of commit
998949f, and the other four Convert runs did not finish in 110 minutes; that run took about
112 minutes in all. The Follow bench (540 us) would need about twice a Convert run, so CI still stops it after 20
minutes and its row stays pending. The CI run of 2026-12-21 took 69 minutes in all, inside
the plan's 75 minutes on 8 cores and outside the specification's aim of 30 minutes.

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that
is not built yet, with its measured value or its reason; `make test` prints it. In short:

- function_typical, convert_pos, wake, budget and the pos split rows: not measured in the last
  CI run, whose Convert runs with the extracted first integrator did not finish in 110
  minutes (all met on the schematic in the CI run of commit 1cd7016);
- int1_transfer at slow (1.18 %) and the chopped offset (0.00116) on the extracted first
  integrator, whose summing nodes carry about 0.56 pF of wiring;
- the sampled TM (0.0034 to 0.0125 against 0.004), which the detector's threshold and skew
  account for by estimate;
- decisions after a missed request, from solver steps that swap a sequencer latch; latches
  with weak keepers remove them but are not merged, because they make the runs 1.25 times
  longer;
- follow: not measured in CI, because the run takes longer than CI gives it;
- detector_skew (2.1 to 2.6 ns), and the detector offset and skew under mismatch;
- the sequencer's size (477 MOSFETs of logic against 300) and the Convert run time;
- the alpha sweep, run in part at typical (clean at 0 to 120 degrees);
- not built yet: the model and its rows, the resolve bench, the decimator and its flow, the
  second circuit fault and the logic fault.
