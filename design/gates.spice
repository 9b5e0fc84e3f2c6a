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

* Series pfets doubled for unit pull-up
.subckt nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw y vss 1f
.ends nor2

.subckt nor4 a b c d y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn4 y d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp3 m3 c m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4 y d m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw y vss 1f
.ends nor4

* Five-input nor for a request, whose rising edge is not critical: five pfets of 4/0.25 in
* series pull up about as a 0.8 um pfet
.subckt nor5 a b c d e y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn4 y d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xn5 y e vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp3 m3 c m2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp4 m4 d m3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp5 y e m4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw y vss 1f
.ends nor5

* Ramp timer: expires 100 ns after runb falls at the sequencer's 2 uA, clears at once when it rises
.subckt tmr runb exp expb vbp vdd vss
* matched to the 2/2 diode pfet, so the ramp current equals the bias current
xps s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsw n runb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndis n runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.22 pF to the first inverter's threshold
xc n vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
cw n vss 3f
* long first inverter limits crowbar current on the ramp
xn1 expb n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 expb n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pulls the ramp up once it crosses, so the output switches in one fast edge
xfb n expb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
x2 expb exp vdd vss inv
.ends tmr

* Ramp timer as tmr with its active-low output only, and its ramp held at zero by off, for a
* timer whose run input is low in reset while its bias is off
.subckt tmrb runb expb vbp off vdd vss
xps s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsw n runb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndis n runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff n off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xc n vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
cw n vss 3f
xn1 expb n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 expb n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfb n expb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends tmrb

* Ramp timer as tmr, about 240 ns
.subckt tmrl runb exp expb vbp vdd vss
xps s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpsw n runb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndis n runb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 0.62 pF, 2.8 times the short timer
xc n vss sky130_fd_pr__cap_mim_m3_1 w=17.6 l=17.6
cw n vss 3f
xn1 expb n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1 expb n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pulls the ramp up once it crosses, so the output switches in one fast edge
xfb n expb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
x2 expb exp vdd vss inv
.ends tmrl

* Buffer whose output falls a few nanoseconds after its input and rises at once
.subckt lagf a y yb vdd vss
xn m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* weak long pfet charges m slowly
xp m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xc m vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
x2 m y vdd vss inv
* finishes the slow edge once the output starts to fall
xfb m y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
x3 y yb vdd vss inv
.ends lagf

* Buffer whose output rises a few nanoseconds after its input and falls at once
.subckt lagr a y yb vdd vss
* weak long nfet discharges m slowly
xn m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xc m vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
x2 m y vdd vss inv
x3 y yb vdd vss inv
.ends lagr

* Line driver with both polarities whose output falls a few nanoseconds late, for bottom-plate lines
.subckt drv2l a y yb vdd vss
xlag a k kb vdd vss lagf
xdrv k y yb vdd vss drv2
.ends drv2l

* Line driver with both polarities for the sampling switches' lines, up to about 400 fF each
.subckt drv2s a y yb vdd vss
xn0 m a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
xn1 y m vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp1 y m vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
* yb through two more stages, so the input carries less than a drv2 and yb trails y by about
* 0.2 ns
xn2 n m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp2 n m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58
xn3 yb n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp3 yb n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 as=3.48 ad=3.48 ps=24.58 pd=24.58
cw y vss 5f
cwb yb vss 5f
.ends drv2s

* Strong line driver whose output falls a few nanoseconds late, for bottom-plate lines
.subckt drv2sl a y yb vdd vss
xlag a k kb vdd vss lagf
xdrv k y yb vdd vss drv2s
.ends drv2sl

* Two-way mutual exclusion element with metastability filter; g1b and g2b are the grants
* active low
.subckt mutex r1 r2 g1 g2 g1b g2b vdd vss
x1 r1 n2 n1 vdd vss nand2
x2 r2 n1 n2 vdd vss nand2
* Extra load on n2 breaks a tie toward r1. Both requests can rise in one solver step, and a
* balanced latch with no noise to tip it would then never grant.
xtie n2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* filter passes a grant only once n1 and n2 part by more than a threshold
xp1 f1 n1 n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn1 f1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp2 f2 n2 n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn2 f2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xb1 f1 g1b vdd vss inv
xb2 g1b g1 vdd vss inv
xb3 f2 g2b vdd vss inv
xb4 g2b g2 vdd vss inv
.ends mutex

* State keeper of a set-reset latch. The latch's set devices pull the state node s low and its
* clear devices pull it high, both outside this cell; q is the latch output, the complement of s.
* Only a long-channel keeper holds s, against 20 fF, so within a 2 ns step the keeper moves at
* most 8 fC of the 37 fC that a swing needs: no step of the solver can swap the latch while
* its set and clear devices are off. Set and clear stacks of 50 uA and more overcome the keeper
* and swing s in under 1 ns.
.subckt keeper s q vdd vss
* output inverter, unit size
xn q s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp q s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* weak keeper: 3.3 to 3.5 uA (nfet) and 2.0 to 3.8 uA (pfet) over the three corners
xkn s q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkp s q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 20 fF on the state node
xc s vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends keeper
