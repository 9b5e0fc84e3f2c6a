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

RESULTS_TABLE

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
LONG_RUNS

The plan allows 10 minutes for a 256-cycle run at the slow corner; these runs take five to
six times as long. What limits them is the 2 ns cap, about 140,000 time points a run, at
about 25 ms a point for 1,100 MOSFETs. The Follow bench simulates 540 us and needs about two
hours, more than CI can give one run, so CI stops it after 20 minutes and its row stays
pending. CI_TIME

## Pending

`signoff/pending` lists every row that is not met and every part of the specification that
is not built yet, with its measured value or its reason; `make test` prints it. In short:

PENDING
