* Transmission gate for transfer, chopper, reset and quantizer switches

* Devices only; the parent carries the estimated wire loads.
* Both gate lines come from the line driver, so the switch is two devices.
.subckt tgate_small a b en enb vdd vss

* lvt nfet carries the low half of the range
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pfet carries the high half, same width to balance charge injection
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends tgate_small
