* Nenro quantizer

.subckt strongarm inp inn clk op on vdd vss
* long tail keeps the peak current near 40 uA
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pair, wide and longer than minimum for offset
xin1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
xin2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Cross-coupled pair, low threshold. With standard devices the balance point at the slow
* corner leaves both pairs near threshold (outputs at 0.78 V from 1.7 V), and the latch
* regenerates with 4.4 ns a time constant.
xn3 on op x1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn4 op on x2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp5 on op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp6 op on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* precharge, outputs within 1 ns, inner nodes smaller
xp7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* Two 50 fF units across the outputs, one each way round, so each output carries one bottom
* plate. A capacitor across the outputs holds almost no charge near the balance point, and the
* step control, whose tolerance is relative to each capacitor's own charge, then follows the
* regeneration from a few millivolts on. The same capacitance to ground would leave the
* solver's steps far longer than the regeneration, which then settles the latch either way.
xcx1 op on sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2 on op sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bottom plates, 3 % of each unit
cbop op vss 1.5f
cbon on vss 1.5f
* 50 fF to ground on each output lengthens the common-mode fall, in which only the input pair
* acts, so the cross-coupled pair's mismatch is divided by more gain
xcgp op vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcgn on vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* wire load
cwop op vss 2f
cwon on vss 2f
.ends strongarm

* Output detector with a low threshold, so both outputs' common fall is not read as a decision
.subckt lowinv a y vdd vss
* strong nfet against a weak long pfet puts the threshold near 0.5 V
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
cw y vss 1f
.ends lowinv

* Comparator, decision latch and strobe
.subckt decision inp inn clk rst op on bit strobe vdd vss
xsa inp inn clk op on vdd vss strongarm
xopl op opfell vdd vss lowinv
xonl on onfell vdd vss lowinv

* The state node s holds d (high for +1) through a keeper of at most 7.7 uA (fast corner) into
* about 50 fF, 12 ns for a full swing, so no solver step can swap it. The set and clear devices
* are more than ten times stronger than the keeper at every corner.
* set inverter, unit size, drives one gate
xsetn opfell_b opfell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsetp opfell_b opfell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* set, 130 uA at slow against the keeper's 6.6 uA
xset s opfell_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
* clear on the decision and in reset, unit nfets
xclear s onfell vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xreset s rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* unit inverter to the complement
xsbn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsbp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* keeper, long devices: 7.7 uA nfet and 3.8 uA pfet at the fast corner
xkeepn s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xkeepp s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 40 fF of MIM for the keeper's time constant
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
cws s vss 2f

* bit driver, four times unit for the output and its wire
xbitn bit sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbitp bit sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Strobe delay: a nor gate of the two detectors whose pull-down is two long nfets, so the strobe
* rises 5 to 8 ns after bit settles and falls as soon as the comparator resets.
* series pfets, twice unit, recharge m within a nanosecond
xdonep1 mid opfell vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdonep2 m onfell mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 7 uA each, little spread over the corners
xdonen1 m opfell vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdonen2 m onfell vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 12 fF of MIM, with the strobe driver's gate about 25 fF in all
xcm m vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* strobe driver, four times unit for the output and the sequencer's gates
xstbn strobe m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstbp strobe m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends decision

* Top-plate lines, both polarities, open while dec is high
.subckt topline dec ttop ttop_b vdd vss
* twice unit, 60 fF of switch gates each
xttopn ttop dec vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xttopp ttop dec vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xttopbn ttop_b ttop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xttopbp ttop_b ttop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends topline

.subckt quantizer y1p y1n y2p y2n vcm dec rst bit strobe vdd vss

* Decide sequence: top plates open, bottom plates open, bottom plates shared, comparator fires.
* The lines form one chain of gates, so the share follows dec within 1.0 to 1.4 ns.
xtop dec ttop ttop_b vdd vss topline

* Bottom plates close only once share is low, so the two integrator outputs are never shorted.
* nor gate, 120 fF of switch gates, series pfets four times unit
xtbotn1 tbot ttop_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbotn2 tbot share vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbotp1 tbotm ttop_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtbotp2 tbot share tbotm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 as=1.16 ad=1.16 ps=8.58 pd=8.58
* complement, twice unit, 60 fF
xtbotbn tbot_b tbot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtbotbp tbot_b tbot vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Share only once the bottom plates are open, and end as soon as dec falls.
* nand gate, unit size, 30 fF of switch gates
xsharebn1 share_b dec sharem vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsharebn2 sharem tbot_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsharebp1 share_b dec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsharebp2 share_b tbot_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* share, twice unit, 60 fF
xsharen share share_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsharep share share_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Fire 5 to 7 ns after the share, so the shared plates settle at the slow corner (about 1 ns a
* time constant); the clock falls as soon as the share ends.
* fast recharge, unit pfet
xfirep fire share vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* long nfet, 7 uA with little spread over the corners
xfiren fire share vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 18 fF of MIM
xcfire fire vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* clock, twice unit, 15 fF of comparator gates
xclkn clk fire vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclkp clk fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

* summing caps, 0.25 pF each; equal weights give a2 : a3 = 1 : 1 with b2 = 0.5
xc1p sp b1p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc2p sp b2p sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc1n sn b1n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc2n sn b2n sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
* bottom-plate capacitance, 3 % of each unit
cb1p b1p vss 7.5f
cb2p b2p vss 7.5f
cb1n b1n vss 7.5f
cb2n b2n vss 7.5f

* switches
xstp sp vcm ttop ttop_b vdd vss tgate_small
xstn sn vcm ttop ttop_b vdd vss tgate_small
xsb1p b1p y1p tbot tbot_b vdd vss tgate_small
xsb2p b2p y2p tbot tbot_b vdd vss tgate_small
xsb1n b1n y1n tbot tbot_b vdd vss tgate_small
xsb2n b2n y2n tbot tbot_b vdd vss tgate_small
xsh1 b1p b1n share share_b vdd vss tgate_small
xsh2 b2p b2n share share_b vdd vss tgate_small

* comparator; sharing gives sp - sn = -k (y1 + y2), so op falls for d = +1
xdecide sp sn clk rst op on bit strobe vdd vss decision

* wire load, with 2 fF for each switch terminal
cwsp sp vss 5f
cwsn sn vss 5f
cwvcm vcm vss 4f
cwb1p b1p vss 4f
cwb2p b2p vss 4f
cwb1n b1n vss 4f
cwb2n b2n vss 4f
cwy1p y1p vss 2f
cwy2p y2p vss 2f
cwy1n y1n vss 2f
cwy2n y2n vss 2f
* wire load, lines
cwttop ttop vss 3f
cwttopb ttop_b vss 3f
cwtbot tbot vss 5f
cwtbotb tbot_b vss 5f
cwshare share vss 3f
cwshareb share_b vss 3f
cwclk clk vss 2f
.ends quantizer
