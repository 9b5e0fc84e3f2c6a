* Sampling transmission gate

* Devices only; the parent carries the estimated wire loads.
* Both gate lines come from the line driver, so the switch is two devices.
.subckt tgate a b en enb vdd vss

* Sized for 2 kOhm across 0.47 to 1.33 V at ss, 1.7 V and -40 C, where body effect leaves a
* gap near 1.0 V in which neither device has much overdrive. Bodies stay on the rails because
* an off bottom-plate switch holds up to 0.63 V across it, either way round. The lvt bins
* shorter than 0.35 um have a higher threshold at ss, so 0.35 um conducts best in the gap.
* Fingers of 10 and 12 um, as drawn: the extraction has a device per finger, and 24 fingers a
* switch would double the first integrator's device count in the whole-circuit runs.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pfet at the shortest length
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
.ends tgate
