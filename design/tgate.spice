* Sampling transmission gate

.subckt tgate a b en vdd vss
* local gate inverter, so every switch takes one control line
xinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.25 um long, so the inverter leaks little when powered down at the fast corner
xinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

* lvt nfet carries the low half of the input range; L = 0.35 is its shortest length
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pfet carries the high half, same width to balance charge injection
xp a en_b b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* wire load
cwa a vss 2f
cwb b vss 2f
cwen en_b vss 1f
.ends tgate
