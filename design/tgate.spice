* Sampling transmission gate

* Devices only; the parent carries the estimated wire loads.
* Both gate lines come from the line driver, so the switch is two devices.
.subckt tgate a b en enb vdd vss

* Sized for 2 kOhm across 0.47 to 1.33 V at ss, 1.7 V and -40 C, where body effect leaves a
* gap near 1.0 V in which neither device has much overdrive. Bodies stay on the rails because
* an off bottom-plate switch holds up to 0.63 V across it, either way round. The lvt bins
* shorter than 0.35 um have a higher threshold at ss, so 0.35 um conducts best in the gap.
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pfet at the shortest length, in 6 um fingers
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
.ends tgate
