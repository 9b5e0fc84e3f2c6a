* Peak-instant detector

.subckt peak_detector vdd vss in c ib vref pd

* power-down control
* minimum inverter, static load only
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* differentiator, corner near 2 MHz
* bottom plate on the driven input, so its parasitic loads the source and not diff
xcd diff in sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* 80 kOhm to vref carries no DC current
xrd diff vref vss sky130_fd_pr__res_high_po w=0.35 l=79

* bias
* Mirrors are ratioed in whole units of one width, because narrow-width effects
* make a 2 um device carry 50 % more than a quarter of an 8 um one.
* diode for the 4 uA sink, four units
xbias ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* one unit, 1 uA into the nfet reference
xbiasp nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* long nfet reference, the unit of every tail
xbiasn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* power-down clamps: ib to vdd, nbias to vss
xoffib ib pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* first preamplifier
* 4 uA tail
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* lvt pair keeps its tail above 0.3 V at vref = 0.85 V; 10 um2 each for offset
xpre1a pre1n diff tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpre1b pre1p vref tail1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 250 kOhm loads, 0.5 V drop, gain about 14
xload1a vdd pre1n vss sky130_fd_pr__res_high_po w=0.35 l=248
xload1b vdd pre1p vss sky130_fd_pr__res_high_po w=0.35 l=248

* second preamplifier
* 3 uA tail
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* small pair, light load on the first stage
xpre2a pre2n pre1p tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpre2b pre2p pre1n tail2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 250 kOhm loads, 0.37 V drop, gain about 10
xload2a vdd pre2n vss sky130_fd_pr__res_high_po w=0.35 l=248
xload2b vdd pre2p vss sky130_fd_pr__res_high_po w=0.35 l=248

* third preamplifier
* 2 uA tail
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpre3a pre3n pre2p tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpre3b pre3p pre2n tail3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 300 kOhm loads, 0.3 V drop, gain about 8
xload3a top3 pre3n vss sky130_fd_pr__res_high_po w=0.35 l=298
xload3b top3 pre3p vss sky130_fd_pr__res_high_po w=0.35 l=298
* Shared 200 kOhm drops the output common mode by 0.4 V, so the hysteresis stage
* keeps its pair out of triode under its pfet loads at 1.7 V.
xshift vdd top3 vss sky130_fd_pr__res_high_po w=0.35 l=198

* hysteresis stage
* 3 uA tail
xtail4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatcha latchn pre3p tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatchb latchp pre3n tail4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* diode loads, three units
xdioa latchn latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdiob latchp latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The cross pair is one third of the diodes, so the stage boosts gain without latching.
* Latching ratios of 1.25 and 2 needed 70 to 340 mV here and doubled the slope-dependent delay.
xcrossa latchn latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcrossb latchp latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* power-down clamps
xoffla latchn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xofflb latchp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* single-ended output
* mirrors of the diode loads, 1:1, 3 uA into decision
xouta decision latchn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutb mirror latchp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* short nfet mirror, fast turn-around on decision
xmira mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmirb decision mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds decision low in power-down, so the inverter draws no current
xoffdec decision pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* output gates
* minimum inverter on the slow-edged decision node
xinvn decisionb decision vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xinvp decisionb decision vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* nor with pd, sized for about 50 fF of gate and wire load
xnora c decisionb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnorb c pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnorc middle pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xnord c decisionb middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wire load
cwin in vss 5f
cwdiff diff vss 2f
cwvref vref vss 5f
cwib ib vss 5f
cwpd pd vss 2f
cwpdb pdb vss 2f
cwnbias nbias vss 3f
cwtail1 tail1 vss 2f
cwtail2 tail2 vss 2f
cwtail3 tail3 vss 2f
cwpre1n pre1n vss 2f
cwpre1p pre1p vss 2f
cwpre2n pre2n vss 2f
cwpre2p pre2p vss 2f
cwpre3n pre3n vss 2f
cwpre3p pre3p vss 2f
cwtop3 top3 vss 2f
cwtail4 tail4 vss 2f
cwlatchn latchn vss 2f
cwlatchp latchp vss 2f
cwmirror mirror vss 2f
cwdecision decision vss 2f
cwdecisionb decisionb vss 2f
cwmiddle middle vss 1f
cwc c vss 10f
* MIM bottom plate, 3 % of 1 pF
cbottom in vss 30f
.ends peak_detector
