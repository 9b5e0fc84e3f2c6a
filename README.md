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


## Results

Every figure below is from the CI run of commit 1e0f7e1 (2026-12-23, clean clone, empty HOME,
8 cores, 4,980 s, exit 0, integrator1 SIGNOFF PASS, nenro SIGNOFF OPEN), unless the text names
another run; the `signoff sim` runs of the same circuit on 2026-12-23 gave the same values for
every whole-circuit row, startup, settle and int1_transfer, and the CI run of commit bf9e40c
(2026-12-24, exit 0) gave the same value for every row in the table (its
`spec/values.csv` and `report.json`, read row by row). Whole-circuit rows simulate the
first integrator from its extracted layout (Magic, parallel fingers merged) and every other
block from its schematic. The whole-circuit runs use the production solver settings, which
have not passed `make convergence` (see Convergence), so every whole-circuit figure is
unconfirmed. The mismatch rows run 20 fixed-seed samples at typical in CI.

| Row | Limit | Typical | Slow | Fast | Netlist | Convergence check |
|---|---|---|---|---|---|---|
| function_typical, Convert TM = +0.57, channel 2 lagging 30 degrees, 0.8 V common mode | <= 0.02 | 0.0159 | | | extracted first integrator | failed |
| convert_pos, tm_error, TM = +0.57, 30 degrees, 0.8 V | <= 0.02 | 0.0159 | 0.0159 | 0.0159 | extracted first integrator | failed |
| convert_pos90, tm_error, TM = +0.57, 90 degrees, 0.8 V | <= 0.02 | 0.0159 | 0.0159 | 0.0081 | extracted first integrator | not judged |
| convert_edge, tm_error, TM = +0.6, 90 degrees, 0.8 V | <= 0.02 | 0.0172 | | | extracted first integrator | not judged |
| convert_neg, tm_error, TM = -0.57, 250 degrees, 1.0 V | <= 0.02 | 0.0003 | 0.0003 | 0.0003 | extracted first integrator | failed |
| follow, tm_error at 500 kHz, TM = +0.57, 330 degrees, 0.8 V | <= 0.02 | 0.0081 | 0.0159 | 0.0081 | extracted first integrator | failed |
| wake, first passing window (convert_pos: 30 degrees, 0.8 V) | <= 15 us | | 3.84 us | | extracted first integrator | failed |
| sleep, power-down current | <= 1 uA | | | 0.101 uA | schematic | not applicable |
| budget, active current (convert_pos: 30 degrees, 0.8 V) | <= 400 uA | 279.0 uA | | | extracted first integrator | failed |
| pos_sampled_tm_error (convert_pos: 30 degrees, 0.8 V) | <= 0.004 | 0.0019 | 0.0039 | 0.0019 | extracted first integrator | failed |
| neg_sampled_tm_error (convert_neg: 250 degrees, 1.0 V) | <= 0.004 | 0.0043, missed | 0.0014 | 0.0016 | extracted first integrator | failed |
| pos_transfer_tm_error (convert_pos: 30 degrees, 0.8 V) | <= 0.007 | 0.0078, missed | 0.0078, missed | 0.0078, missed | extracted first integrator | failed |
| neg_transfer_tm_error (convert_neg: 250 degrees, 1.0 V) | <= 0.007 | 0 | 0 | 0 | extracted first integrator | failed |
| pos_transfers_per_decision (convert_pos: 30 degrees, 0.8 V) | 0 | 0 | 0 | 0 | extracted first integrator | failed |
| neg_transfers_per_decision (convert_neg: 250 degrees, 1.0 V) | 0 | 0 | 0 | 0 | extracted first integrator | failed |
| settle, first integrator phase margin | >= 55 deg | 79.1 deg | 74.7 deg | 81.0 deg | extracted first integrator (fitted kick response) | not applicable |
| stability_int2 | >= 55 deg | 66.3 deg | 66.7 deg | 65.1 deg | schematic with wiring estimate | not applicable |
| stability_cm1 | >= 45 deg | 95.6 deg | 100.2 deg | 93.5 deg | schematic with wiring estimate | not applicable |
| stability_cm2 | >= 45 deg | 90.6 deg | 91.3 deg | 90.4 deg | schematic with wiring estimate | not applicable |
| startup, bias settling | <= 5 us | 1.67 us | 2.84 us | 1.24 us | schematic | not applicable |
| power_on_strobes | >= 6 | 8 | 8 | 8 | extracted first integrator | not judged |
| int1_transfer, step error | <= 1 % | 0.77 % | 1.26 %, missed | 0.70 % | extracted first integrator | not applicable |
| tgate_ron, sampling switch | <= 2 kOhm | 0.14 kOhm | 1.71 kOhm | 0.07 kOhm | schematic | not applicable |
| detector_ratio at 1 MHz | <= 0.004 | 0.0023 | 0.0025 | 0.0021 | schematic | not applicable |
| detector_skew at 500 kHz | <= 1 ns | 2.41 ns, missed | 2.06 ns, missed | 2.57 ns, missed | schematic | not applicable |
| sequencer_faults, edges deleted and added | 0 | 0 | | | schematic | not judged |
| mismatch_detector1_offset, 3 sigma | 1.5 mV | 7.95 mV, missed | | | schematic | not applicable |
| mismatch_detector2_offset, 3 sigma | 1.5 mV | 10.07 mV, missed | | | schematic | not applicable |
| mismatch_detector_skew_1mhz, 3 sigma | 1 ns | 3.69 ns, missed | | | schematic | not applicable |
| mismatch_detector_skew_500khz, 3 sigma | 1 ns | 4.05 ns, missed | | | schematic | not applicable |
| mismatch_int1_chopped_offset, 3 sigma | 0.001 | 0.00116, missed | | | extracted first integrator | not applicable |
| mismatch_caps_pos, 3 sigma | 0.002 | 0.00045 | | | schematic | not applicable |
| mismatch_caps_neg, 3 sigma | 0.002 | 0.00050 | | | schematic | not applicable |
| mismatch_strongarm_offset, 3 sigma | 20 mV | 17.7 mV | | | schematic | not applicable |
| model_agreement, model_mismatch, resolve, logic_bench, logic_reset, flow rows | | not built | | | | |

The phase is the lag of channel 2 behind channel 1, and the common mode is the input common
mode; both change the whole-circuit figures. Convert at TM = +0.57 with channel 2 lagging 90
degrees (convert_pos90) and at TM = +0.6 with the same phase (convert_edge) are rows of their
own (figures in the table). Convert at 315 degrees at typical, outside CI (`signoff sim
signoff/nenro.toml convert_pos --corner typical --at alpha=315`, 2026-12-23), read 0.0159.

"Failed" means that the production settings, with which the figure was made, missed
`make convergence` on the circuit before the bottom-plate shields (it has not been run on the
present circuit); "not judged" marks a whole-circuit bench that the check does not cover.
The figures of the CI run were read from its `spec/values.csv`. The settle, int1_transfer and chopped-offset
runs simulate the extracted first integrator: each run's `cells.spice` carries the line
"integrator1, extracted by the project" and the merged extraction, although `signoff`'s
`values.csv` and table mark those rows as schematic (listed in `signoff/pending`). The
mismatch rows' slow and fast figures from `signoff sim --samples 20` of 2026-12-21 and
2026-12-22 are in `signoff/pending`.

The mean of 256 decisions moves in steps of 1/128 (0.0078), so tm_error takes the values
0.0003, 0.0081, 0.0159 and 0.0238 near TM = 0.57. Every Convert run and follow held one
transfer of each channel in every decision.

The plot shows a typical Convert run: y1 and y2 above, and the running mean of the decisions
from the release of the integrators' reset below (extracted first integrator, the typical
convert_pos run of `signoff sim` on 2026-12-23, plotted by `doc/plot_convert.py`).

![Typical Convert run](doc/convert_typical.png)

## Convergence

A whole-circuit figure counts only if the solver's settings give the same sample instants,
sampled values and transfers as a run with much finer steps, and that reference counts only
once halving its own step changes nothing. `make convergence` runs the first 16 us of the
convert_pos and convert_neg operating points and the first 28 us of follow's
(`convergence_pos`, `convergence_neg` and `convergence_follow` in `benches/convergence.toml`)
at typical, slow and fast, each at four settings chosen by the parameter `setting` in
`benches/solver_setting.inc`:

| Setting | Method | Device bypass | chgtol | Step cap |
|---|---|---|---|---|
| production | trapezoidal, xmu = 0.4 | on | 1e-14 | 2 ns |
| production_half | trapezoidal, xmu = 0.4 | on | 1e-14 | 1 ns |
| reference | gear, maxord 2 | off | 1e-16 | 0.125 ns |
| reference_double | gear, maxord 2 | off | 1e-16 | 0.25 ns |

`python3 -m nenro.convergence` then reads every run's top-plate openings after 4 us, its
sampled TM (from the voltage across each sampling capacitor at its opening) and its mean y1
step residual per cycle. The residual is y1's differential step from one strobe to the next,
less 0.4((s_in1 - s_in2) - d(s_fb1 + s_fb2)) from the run's own sampled values and the
decision d that the cycle transferred with. Each opening is matched to the nearest one of the
other run; an opening further than 100 ns from every other, or a cycle without one transfer
of each channel, fails the comparison. The limits:

| Comparison | Skew of the two channels' mean shifts | Each channel's mean shift | Sampled TM | Residual |
|---|---|---|---|---|
| production against reference, and against production_half | 0.25 ns | 2 ns | 0.0005 | 0.16 mV |
| reference_double against reference | 0.05 ns | 0.1 ns | 0.0001 | 0.03 mV |

The check was run on 2026-12-22 in parts, on commit 731775b (the circuit of commits 32ca361
and 702b1d8, before the first integrator's bottom-plate shields and the doubled vcm_in
decoupling; it has not been run on the present circuit): every bench, corner and setting of `make convergence`, 36 runs, with
`signoff sim benches/convergence.toml` into several folders and two to eight runs at once on
the 8 cores (beside the CI runs for part of the time), so the wall times are not those of a
run alone. The run folders were then gathered into one by symbolic links and read by
`python3 -m nenro.convergence`, whose output follows; it ended with exit status 1.

| Bench | Corner | Settings | Points | Iterations | Seconds | Sampled TM | Residual (mV) |
|---|---|---|---|---|---|---|---|
| convergence_follow | typical | production | 16146 | 61964 | 174 | 0.57669 | 3.085 |
| convergence_follow | typical | production_half | 29647 | 87479 | 259 | 0.57721 | -0.995 |
| convergence_follow | typical | reference | 242878 | 568790 | 1433 | 0.57560 | 2.402 |
| convergence_follow | typical | reference_double | 134334 | 355323 | 901 | 0.57561 | 2.405 |
| convergence_follow | slow | production | 15488 | 54759 | 151 | 0.57396 | 2.066 |
| convergence_follow | slow | production_half | 29726 | 85288 | 193 | 0.57771 | 4.473 |
| convergence_follow | slow | reference | 240709 | 558684 | 1280 | 0.57579 | 3.516 |
| convergence_follow | slow | reference_double | 132304 | 345084 | 772 | 0.57579 | 3.517 |
| convergence_follow | fast | production | 16450 | 64994 | 168 | 0.57632 | 2.965 |
| convergence_follow | fast | production_half | 29828 | 85072 | 219 | 0.57591 | 2.262 |
| convergence_follow | fast | reference | 242677 | 564484 | 1328 | 0.57513 | 2.591 |
| convergence_follow | fast | reference_double | 133663 | 347426 | 797 | 0.57508 | 2.581 |
| convergence_pos | typical | production | 9944 | 45172 | 117 | 0.57473 | 3.201 |
| convergence_pos | typical | production_half | 17568 | 59749 | 192 | 0.57578 | 5.373 |
| convergence_pos | typical | reference | 145277 | 364169 | 1402 | 0.57474 | 4.996 |
| convergence_pos | typical | reference_double | 84279 | 244963 | 843 | 0.57475 | 4.996 |
| convergence_pos | slow | production | 9333 | 40505 | 106 | 0.57675 | 3.799 |
| convergence_pos | slow | production_half | 17513 | 58028 | 144 | 0.57319 | 4.178 |
| convergence_pos | slow | reference | 143484 | 357447 | 1144 | 0.57588 | 3.090 |
| convergence_pos | slow | reference_double | 82607 | 237435 | 858 | 0.57589 | 3.091 |
| convergence_pos | fast | production | 10171 | 48680 | 112 | 0.57345 | 5.395 |
| convergence_pos | fast | production_half | 17556 | 57147 | 140 | 0.57436 | 5.768 |
| convergence_pos | fast | reference | 144831 | 359416 | 905 | 0.57386 | 5.674 |
| convergence_pos | fast | reference_double | 83456 | 238053 | 608 | 0.57376 | 5.684 |
| convergence_neg | typical | production | 10061 | 46924 | 142 | -0.57973 | -1.879 |
| convergence_neg | typical | production_half | 17490 | 59217 | 133 | -0.57852 | -5.434 |
| convergence_neg | typical | reference | 145309 | 365235 | 916 | -0.58022 | -2.129 |
| convergence_neg | typical | reference_double | 84450 | 247357 | 631 | -0.58022 | -2.136 |
| convergence_neg | slow | production | 9601 | 42612 | 119 | -0.57515 | -0.494 |
| convergence_neg | slow | production_half | 17792 | 59003 | 163 | -0.57451 | -0.638 |
| convergence_neg | slow | reference | 144444 | 363397 | 955 | -0.57418 | -0.918 |
| convergence_neg | slow | reference_double | 83748 | 243561 | 604 | -0.57418 | -0.916 |
| convergence_neg | fast | production | 10361 | 51737 | 124 | -0.56986 | 0.073 |
| convergence_neg | fast | production_half | 17668 | 59108 | 158 | -0.57031 | 0.112 |
| convergence_neg | fast | reference | 145809 | 365338 | 855 | -0.57111 | -0.218 |
| convergence_neg | fast | reference_double | 84577 | 244049 | 573 | -0.57111 | -0.222 |

| Bench | Corner | Run | Against | Shift 1, largest (ns) | Shift 2, largest (ns) | Skew (ns) | TM | Residual (mV) | Unmatched | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| convergence_follow | typical | production | reference | -0.738, 1.433 | +1.015, 2.108 | 1.753 | 0.00109 | 0.682 | 0 | FAIL |
| convergence_follow | typical | production | production_half | -0.178, 1.291 | -4.830, 6.334 | 4.651 | 0.00051 | 4.080 | 0 | FAIL |
| convergence_follow | typical | reference_double | reference | +0.019, 0.040 | +0.009, 0.022 | 0.010 | 0.00001 | 0.003 | 0 | pass |
| convergence_follow | slow | production | reference | -1.183, 2.186 | -0.676, 1.561 | 0.507 | 0.00183 | 1.450 | 0 | FAIL |
| convergence_follow | slow | production | production_half | -0.339, 1.620 | -5.559, 7.003 | 5.220 | 0.00375 | 2.406 | 0 | FAIL |
| convergence_follow | slow | reference_double | reference | +0.027, 0.070 | +0.025, 0.063 | 0.002 | 0.00000 | 0.000 | 0 | pass |
| convergence_follow | fast | production | reference | -0.355, 1.050 | +4.003, 5.632 | 4.359 | 0.00119 | 0.374 | 0 | FAIL |
| convergence_follow | fast | production | production_half | -0.192, 1.368 | -1.235, 3.402 | 1.043 | 0.00041 | 0.703 | 0 | FAIL |
| convergence_follow | fast | reference_double | reference | +0.015, 0.025 | +0.000, 0.002 | 0.015 | 0.00005 | 0.010 | 0 | pass |
| convergence_pos | typical | production | reference | -0.910, 1.801 | -0.710, 1.800 | 0.200 | 0.00002 | 1.795 | 0 | FAIL |
| convergence_pos | typical | production | production_half | -0.140, 1.320 | -0.126, 1.073 | 0.014 | 0.00105 | 2.172 | 0 | FAIL |
| convergence_pos | typical | reference_double | reference | +0.025, 0.046 | +0.030, 0.062 | 0.005 | 0.00001 | 0.000 | 0 | pass |
| convergence_pos | slow | production | reference | -1.278, 2.144 | -1.155, 1.954 | 0.123 | 0.00087 | 0.709 | 0 | FAIL |
| convergence_pos | slow | production | production_half | -0.390, 2.058 | -0.515, 2.048 | 0.124 | 0.00356 | 0.379 | 0 | FAIL |
| convergence_pos | slow | reference_double | reference | +0.028, 0.058 | +0.029, 0.078 | 0.001 | 0.00001 | 0.001 | 0 | pass |
| convergence_pos | fast | production | reference | -0.399, 1.543 | +0.189, 1.658 | 0.588 | 0.00041 | 0.279 | 0 | FAIL |
| convergence_pos | fast | production | production_half | +0.256, 1.409 | +0.292, 1.795 | 0.035 | 0.00091 | 0.372 | 0 | FAIL |
| convergence_pos | fast | reference_double | reference | +0.024, 0.035 | +0.024, 0.044 | 0.000 | 0.00010 | 0.010 | 0 | pass |
| convergence_neg | typical | production | reference | -0.652, 1.463 | -0.947, 1.915 | 0.296 | 0.00049 | 0.250 | 0 | FAIL |
| convergence_neg | typical | production | production_half | -0.091, 1.397 | -0.264, 1.332 | 0.173 | 0.00121 | 3.554 | 0 | FAIL |
| convergence_neg | typical | reference_double | reference | +0.020, 0.041 | +0.011, 0.017 | 0.009 | 0.00000 | 0.007 | 0 | pass |
| convergence_neg | slow | production | reference | -1.234, 2.248 | -1.122, 1.971 | 0.112 | 0.00097 | 0.424 | 0 | FAIL |
| convergence_neg | slow | production | production_half | -0.378, 2.223 | -0.287, 1.752 | 0.091 | 0.00064 | 0.145 | 0 | FAIL |
| convergence_neg | slow | reference_double | reference | +0.025, 0.068 | +0.017, 0.056 | 0.009 | 0.00000 | 0.002 | 0 | pass |
| convergence_neg | fast | production | reference | -0.605, 1.510 | -0.826, 1.783 | 0.221 | 0.00125 | 0.291 | 0 | FAIL |
| convergence_neg | fast | production | production_half | -0.243, 1.564 | -0.089, 1.250 | 0.154 | 0.00046 | 0.039 | 0 | pass |
| convergence_neg | fast | reference_double | reference | +0.015, 0.025 | +0.023, 0.043 | 0.008 | 0.00000 | 0.004 | 0 | pass |

convergence: FAILED

The reference agrees with its own halving at all nine points, so it serves. The production
settings fail against the reference at all nine, mostly on the y1 residual (0.25 to 1.8 mV
against 0.16 mV) and, in follow at typical and fast, on the channel skew (1.75 and 4.4 ns),
and against their own halving at eight, where a 1 ns cap moves the sampled TM by up to
0.0038, the residual by up to 4.1 mV and, in follow, the second channel's openings by up to
5.6 ns. Latches that no step can swap therefore did not make these settings converge. Two
other settings were tried at convert_pos and follow at typical against the same reference
(the runs' figures are in `doc/failures.rst`, Production settings not converged with the
keeper-latch sequencer): device bypass off at the 2 ns cap, which removed follow's 5 ns shift
but missed on the sampled TM (0.00073 to 0.00093) and the residual (0.25 mV) at 1.4 to 1.6
times the wall time, and bypass off at a 1 ns cap, which passed against the reference at
convert_pos but missed its own halving. The whole-circuit figures made at the production
settings therefore stay unconfirmed, and the Results table says so.

## Simulation time

The production settings (`benches/whole_circuit.inc`) cap the time step at 2 ns, damp the
trapezoidal rule (xmu = 0.4) and keep ngspice's device bypass on. The whole circuit holds
870 MOSFET instances: 469 in the sequencer (298 of logic and 171 in its 24 line drivers), 124
in the first integrator (354 extracted transistors with their parallel fingers merged), 68 in
the quantizer, 79 in the bias, 58 in the second integrator and 36 in each detector; the
earlier sequencer's 648 made it 1,049. Every Newton iteration loads every device, and a
point takes four to five iterations.

| Run | Simulated time | Time points | Newton iterations | Wall time | Conditions |
|---|---|---|---|---|---|
| convert_pos, typical | 278 us | 219,458 | 981,436 | 1,955 s | CI run of commit 702b1d8, eight runs at once |
| convert_pos, slow | 278 us | 197,980 | 880,530 | 1,705 s | as above |
| convert_pos, fast | 278 us | 219,806 | 1,035,340 | 2,056 s | as above |
| convert_neg, typical | 278 us | 217,865 | 995,357 | 1,971 s | as above |
| convert_neg, slow | 278 us | 207,244 | 926,244 | 1,919 s | as above |
| convert_neg, fast | 278 us | 225,008 | 1,071,552 | 2,076 s | as above |
| follow, typical | 540 us | 353,606 | 1,312,214 | 2,456 s | as above |
| follow, slow | 540 us | 334,780 | 1,179,762 | 2,246 s | as above |
| follow, fast | 540 us | 355,200 | 1,321,142 | 2,349 s | as above, started once a Convert run had ended |
| convert_short, typical | 47 us | 35,695 | 155,199 | 307 s | `signoff sim` of 2026-12-22, commit 731775b, seven runs at once |
| convert_short, typical, bypass off | 47 us | 36,082 | 159,385 | 485 s | as above, with `bypass=0` in a copy of the decks |

The 16 us and 28 us runs of the convergence check are in the Convergence table. `make test`
runs the sign-off with nine jobs (one a core where there are more), so the three follow runs
start together with the six Convert runs of the locked rows, and convert_pos90 and convert_edge
start as the first of those end. In the CI run of commit bf9e40c (clean clone, empty HOME, 8
cores of a 2.45 GHz AMD EPYC, 2026-12-24, exit 0 in 6,173 s, of which the nenro spec check took
6,130 s) the six Convert runs took 2,951 to 3,555 s of ngspice analysis with nine runs at once,
follow 4,122 to 4,655 s, and convert_pos90 and convert_edge 2,388 to 2,878 s. Earlier CI runs
with eight jobs, in which follow at fast started only once a Convert run had ended, took 68 to
87 minutes on a faster machine (commits 702b1d8, 32ca361 and 1e0f7e1, with Convert runs of
1,623 to 2,519 s and follow 2,819 to 3,314 s), and over 3 hours on 8 cores of a 2 GHz AMD EPYC,
where Convert runs at fast and follow at every corner were stopped by their time-outs (commits
1c34014 and 232a686). Every run that ended gave the figures of the Results table. The plan
allows 20 minutes for the slow Convert run on one core and 100 minutes for CI, within a hard
limit of 120, and the specification aims at 30. The keeper-latch sequencer, with 298 MOSFETs of
logic against 477, did not shorten the runs (the earlier sequencer's took 1,748 to 2,053 s in
the CI run of commit 9cca716), because the switching events, not the device count, set most
steps. Device bypass off costs 3 % more iterations but 1.6 times the wall time, and no looser
tolerance or larger step cap tried halved a run at the same sampled values (Design failures,
the Convert run time).

## Use

You need ngspice 45, the SKY130 kit in `$PDK_ROOT`, Python 3 with numpy, scipy and pytest,
make, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make convert` | runs the typical Convert bench and prints its figures and rows (49 to 59 minutes in CI with nine runs at once) |
| `make test` | unit tests, `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make sim BENCH=follow CORNER=slow` | any bench at one corner, with its figures and rows |
| `make convergence` | the solver-settings check of the whole-circuit figures, outside CI (see Convergence) |
| `make crossings` | each block's shortest bench at the four corner crossings, outside CI |
| `make alpha-sweep` | 40-decision whole-circuit runs over the phase between the channels, outside CI |
| `make layout` | draws the first integrator into `build/gds/integrator1.gds`; `make test` runs it first |
| `make picture` | redraws `doc/integrator1_layout.png` from that layout |

`make convert` and `make sim` end without an error once the bench has printed its figures,
and a missed row is printed with them; they fail only when the bench printed none. The layout
script needs KLayout's Python module, which `make` takes from the interpreter in `$PYTHON_EXE`
when it is set. `.ci/run` installs what the checks use and calls `make test`. The Convert plot
is made by `doc/plot_convert.py` from a Convert run's `whole.txt` (it needs matplotlib).

## Sequencer

The sequencer (`phase_generator`) turns the two comparator outputs into the switch lines, and
line drivers give every line both polarities, so each switch is two devices. Each channel
takes a peak when its comparator falls once it has been armed, and a trough when the
comparator rises with the peak held through its blank. The top-plate line opens at once and
the bottom-plate line a few nanoseconds later, through a driver whose falling edge is
delayed. A complete pair requests a transfer once its trough bottom-plate line has fallen. A
mutex grants one channel at a time; a request waits while the other channel's transfer line
or a strobe is up, and a channel that has already transferred in the current cycle waits for
the decision. A transfer lasts one period of a shared ramp timer. The integrators are held in
reset with the sequencer.

Each channel retracks a fixed time after its own trough capture, from a ramp timer that
starts at the capture, or once its own transfer line has fallen if that comes later, so that
both channels retrack at the same phase of their own input whichever waited. A pair that
would wait on a channel with nothing under way is dropped at the same point. Each peak
capture starts a blank from a long timer of its own, and each retrack one from a short timer
that runs while the peak latch is clear; a channel is armed again only once that blank has
passed and its comparator is high, so the kick of a capture or a retrack through the
differentiator is never taken for an edge. When both channels have transferred and both
transfer lines have fallen, dec starts the quantizer. The strobe ends the cycle a few
nanoseconds in; the chopper's first latch takes the new state while the decision runs and
its second latch takes it from then, and the second integrator transfers from the strobe
until the first transfer of the next cycle ends. Its sampling pair reconnects to y1 after its
own transfer, once both transfer lines of the first integrator have fallen.

| Interval | Made by | At typical |
|---|---|---|
| trough capture to retrack | the long ramp timer (tmrl) | 235 ns |
| blank after a peak capture | a long ramp timer of its own | as the retrack timer |
| transfer | the short ramp timer (tmr), shared | 86 ns |
| blank after a retrack | a short ramp timer of its own (tmrb) | as the transfer timer |
| trough capture to transfer switches closed | the trough bottom-plate line's lag, the request and the mutex | a few ns |
| end of a transfer to the next grant | a falling-edge lag cell (lagf) on each transfer line | a few ns |
| dec to strobe | the quantizer's decide chain, the StrongARM, its decision latch and strobe delay | up to 44 ns at slow |
| bit to strobe | the quantizer's strobe delay | at least 5.5 ns |

The timer figures were read from a 22 us whole-circuit run at typical (schematic) of the
earlier sequencer, whose timers are the same cells; the quantizer's from its own bench
(`signoff sim signoff/nenro.toml quantizer`, 2026-12-22, every corner). The lag figures of
this sequencer were not read out.

Every state is held in a keeper latch (`keeper` in `design/gates.spice`): a 20 fF state
node that only a long-channel keeper of 2 to 4 uA holds, set low by an nfet stack and
cleared high by a pfet stack of at least 57 uA. Within a 2 ns step the keeper moves at most
8 fC of the 37 fC that a swing needs, so no step of the solver can swap a latch while its set
and clear devices are off, which is how the latches of the earlier sequencer failed. Each
latch's set and clear are gated by complementary signals or by conditions that exclude each
other. Every condition that sets or clears a latch stays true until that latch's own output
has switched: the done latch is set by the transfer timer under the grant, and the grant
ends only through the request that the done latch drops; the blank after a retrack is timed
from the peak latch, not from the retrack latch that it ends; the pair-used latch clears
only after the retrack has raised the bottom-plate line that blocks the request. The
decks still damp the trapezoidal rule (xmu = 0.4), and the mutex carries about 2 fF more on
one side, so two requests that rise in the same step are granted to the first channel.
`doc/failures.rst` records the runs that showed why each is needed.

The sequencer has 298 MOSFETs in its logic and 171 in its 24 line drivers (counted by
expanding `design/phase_generator.spice` with the cells of `design/gates.spice`; the lag
cells inside the bottom-plate drivers count as drivers), against the plan's 300 besides the
drivers. The earlier sequencer had 477 in its logic; each channel now has five keeper
latches, three timers and one lag cell.

## References

The bias block makes five references at half the supply, each from its own res_high_po
divider with MIM decoupling split between the rails, so that no reference is shared between
the two channels and no detector reference carries a switched load. A low-resistance start-up
divider charges all five until ready rises.

| Reference | Load | Divider | Thevenin resistance | Decoupling | Current at 1.8 V |
|---|---|---|---|---|---|
| vcm_in1 | channel 1 sampling top plates | 2 x 120 kOhm | 60 kOhm | 24 pF | 7.5 uA |
| vcm_in2 | channel 2 sampling top plates | 2 x 120 kOhm | 60 kOhm | 24 pF | 7.5 uA |
| vref1 | detector 1 differentiator and preamplifier | 2 x 192 kOhm | 96 kOhm | 8 pF | 4.7 uA |
| vref2 | detector 2 differentiator and preamplifier | 2 x 192 kOhm | 96 kOhm | 8 pF | 4.7 uA |
| vcm_out | OTA common mode, second integrator and quantizer top plates | 2 x 192 kOhm | 96 kOhm | 12 pF | 4.7 uA |

The sampling capacitors pull each vcm_in by a ripple in proportion to their own channel's
amplitude (58 and 16 mV peak to peak in the startup bench at TM = 0.57, typical, 2026-12-23),
so the ripple scales both samples of a channel alike. It cancels in the ratio only as far as
the input and feedback pairs' top plates carry equal wiring capacitance, through which it
reaches the transfer, and a feedback top plate carries about 50 fF more (see First integrator
layout); the 24 pF of decoupling halves the ripple that 12 pF gave. Each detector's own
differentiator current moves its vref in the same way.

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
shields the extracted integrator stepped 2.6 to 3.4 % short (see the failures, Layout). In
the MIM array's gaps each bottom-plate column has a vss column on both sides too, because a
held bottom plate floats until its transfer: the extraction couples the bottom plates of the
two channels by at most 2.9 fF, against 15 to 17 fF between channel 1's and channel 2's input
bottom plates without those shields (see the failures, Layout).

`signoff run signoff/integrator1.toml` judges the block alone: DRC in the kit's KLayout deck
and Magic's full rules, LVS, extraction (capacitance only), one row and the planted layout
fault. In `signoff/nenro.toml` the cell has its layout key, so every bench that instantiates
integrator1 simulates the extraction, `settle` included (see Phase margin of the drawn
integrator below). The figures below are from runs on 2026-12-23 of the present layout.

| Figure | Extracted | Run |
|---|---|---|
| DRC errors, KLayout and Magic | 0 | `signoff run -j 1 signoff/integrator1.toml` (SIGNOFF PASS) |
| LVS | 162 devices and 47 ports match | same |
| area | 140,575 um2 | same |
| MOSFETs | 354 in Magic's netlist (132 in the schematic), 124 instances after merging | `make layout` |
| int1_alone err_pct_max (limit 1 %) | 0.499 typical, 0.750 slow, 0.526 fast | `signoff run -j 1 signoff/integrator1.toml` |
| int1_transfer err_pct_max (limit 1 %) | 0.772 typical, 1.257 slow, 0.702 fast | `signoff sim signoff/nenro.toml int1_transfer` |
| int1_transfer summing_cm_offset_mv | -41.7 typical | same |
| int1_transfer supply_ua | 131.2 typical | same |

`make layout` draws the cell, has `signoff extract` write Magic's netlist to `build/magic/`,
and merges its parallel fingers with `layout/merge_parallel.py`. The 354 extracted transistors
become 124 instances with m, each carrying the mean junction area and perimeter of its
fingers and mult = m, so that the kit's mismatch scales as for the separate fingers. Every
bench simulates this merged netlist (the cell's `extracted` key). On the drawing before the
bottom-plate shields (runs of 2026-12-22 at commit a5f5566) it gave int1_step 0.667 % against
0.668 % for Magic's netlist (worst corner, 12 s for the three corners against 26 s), settle
79.12 deg at typical against 79.1, and int1_transfer 1.174 % at slow against 1.18 %.

The extracted summing nodes carry about 0.57 pF of wiring each (0.41 pF of it to vss), and the
OTA inputs 0.14 pF. A feedback top plate carries 305 to 333 fF in all, an input top plate 256
to 270 fF, because it has one transfer switch against two.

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
about 0.57 pF more than the schematic's, which lowers the feedback factor in hold, and the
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
| sequencer, quantizer | sequencer | sequencer_faults | 0 | 0 | 0 | | |

The tgate row was run again on 2026-12-21 after the sampling switch was widened
(`signoff sim benches/crossings.toml tgate` at all four crossings). The sequencer row is
from the keeper-latch sequencer (`signoff sim benches/crossings.toml sequencer` at
fast_hot_low, the crossing where the first sequencer failed, and at slow_cold, 2026-12-22,
commit 3c2797d); it was not run at the passive crossings. The other rows are from the
`make crossings` run above, with the first circuit's switches and sequencer, and were not
run again.

The settle row of this table is from the schematic loop bench of that time; the settle bench
now judges the extracted first integrator and was not run at the crossings.

One row is missed at the crossings: detector_skew, 2.34 to 2.60 ns at 500 kHz, close to the
2.06 to 2.57 ns of the sign-off corners and for the same reason, listed in `signoff/pending`.

Two rows held with little margin in the first run. detector_ratio at ff_passives_high is
0.0035, the highest of the seven corners (`signoff sim signoff/nenro.toml detector` on the
same day gave 0.0023 at typical, 0.0025 at slow and 0.0021 at fast), and its referred
threshold is also the highest (0.66 mV). Its cause is not analysed yet. One candidate is the
preamplifiers' poly load resistors, whose high corner slows each stage, so more of the
comparator delay follows the input slope.

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that
is not built yet, with its measured value or its reason; `make test` prints it. In short:

- the rows that split the Convert error: neg_sampled_tm_error (0.0043 at typical for -0.57,
  against 0.004) and pos_transfer_tm_error (one decision in 256, 0.0078, against 0.007);
  every whole-circuit figure is unconfirmed, because the production settings fail
  `make convergence`;
- make convergence: on the circuit before the bottom-plate shields, the production settings
  missed the reference at all nine points and their own halving at eight;
- the Convert run time (49 to 59 minutes with nine runs at once on 8 cores of a 2.45 GHz AMD
  EPYC, against 20 on one core);
- int1_transfer at slow (1.26 %) and the chopped offset (0.00116) on the extracted first
  integrator, whose summing nodes carry about 0.57 pF of wiring;
- detector_skew (2.1 to 2.6 ns), and the detector offset and skew under mismatch;
- the alpha sweep: with this sequencer only 30, 90, 250 and 330 degrees at every corner and
  315 at typical were run;
- a `signoff` labelling fault (`tool:`): settle, int1_transfer and the chopped offset are
  marked schematic although their runs simulate the extraction;
- not built yet: the model and its rows, the resolve bench, the decimator and its flow, the
  second circuit fault and the logic fault.
