* Logic gates, latches and delay cells

* Unit sizes: nfet 0.5/0.15, pfet 1/0.25. Every pfet is 0.25 um long: at 0.15 um an off pfet
* leaks about 45 nA per um at the fast corner, which alone would break the power-down limit.
.subckt inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw y vss 1f
.ends inv

* Line driver for switch gates, up to about 150 fF
.subckt drv a y vdd vss
xn0 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* four times unit, so a 150 fF line switches in about 0.5 ns
xn1 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw y vss 5f
.ends drv

* Line driver with both polarities for transmission-gate lines, up to about 150 fF each
.subckt drv2 a y yb vdd vss
xn0 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
* taken one stage earlier, so yb leads y by one small inverter delay
xn2 yb a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 yb a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw y vss 5f
cwb yb vss 5f
.ends drv2

* Series nfets doubled for unit pull-down
.subckt nand2 a b y vdd vss
xn1 y a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw y vss 1f
.ends nand2

.subckt nand3 a b c y vdd vss
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw y vss 1f
.ends nand3

* Series pfets doubled for unit pull-up
.subckt nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw y vss 1f
.ends nor2

.subckt nor3 a b c y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp3 y c m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw y vss 1f
.ends nor3

* Set-reset latch of two nor gates; reset wins when both are high
.subckt latch s r q qb vdd vss
x1 r qb q vdd vss nor2
x2 s q qb vdd vss nor2
.ends latch

* Set-reset latch with two reset inputs; reset wins
.subckt latch2 s r1 r2 q qb vdd vss
x1 r1 r2 qb q vdd vss nor3
x2 s q qb vdd vss nor2
.ends latch2

* Symmetric long delay, about 100 ns on both edges; vbp and vbn carry the sequencer's bias current
.subckt dlys a y yb vbp vbn off vdd vss
* sources matched to the 2/2 diodes
xps s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsw n a s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnsw n a t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xns t vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.22 pF gives 100 ns at 2 uA for half the supply
xc n vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* wire load
cw n vss 3f
* holds the ramp node low while the bias is off, where it would float to mid-supply
xoff n off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* long first inverter limits crowbar current on the slow ramp
xn1 y n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 y n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x2 y yb vdd vss inv
.ends dlys

* Two-way mutual exclusion element with metastability filter
.subckt mutex r1 r2 g1 g2 vdd vss
x1 r1 n2 n1 vdd vss nand2
x2 r2 n1 n2 vdd vss nand2
* filter passes a grant only once n1 and n2 part by more than a threshold
xp1 f1 n1 n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 f1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp2 f2 n2 n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 f2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xb1 f1 f1b vdd vss inv
xb2 f1b g1 vdd vss inv
xb3 f2 f2b vdd vss inv
xb4 f2b g2 vdd vss inv
.ends mutex

* Short delay, about 9 ns both edges, from an RC on poly and MIM
.subckt dly a y vdd vss
x1 a m vdd vss inv
* 128 kOhm: 380 squares of high-resistance poly; every pulse made from this delay lasts at
* least two of the 4 ns steps that the whole-circuit benches allow
xr m n vss sky130_fd_pr__res_high_po w=0.35 l=126
* 100 fF
xc n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* wire load
cw n vss 2f
x2 n y vdd vss inv
.ends dly

* Long delay on rising edges only, falls at once; vbp mirrors the sequencer's bias current
.subckt dlyl a y vbp vdd vss
x0 a ab vdd vss inv
* matched to the 2/2 diode pfet, so the ramp current equals the bias current
xps s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsw n ab s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndis n ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.22 pF gives 100 ns at 2 uA to mid-supply
xc n vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* wire load
cw n vss 3f
* long first inverter limits crowbar current on the slow ramp
xn1 m n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
x2 m y vdd vss inv
.ends dlyl
