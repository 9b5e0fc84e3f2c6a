* Nenro quantizer

.subckt strongarm inp inn clk op on vdd vss
* long tail keeps the peak current near 40 uA
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pair, wide and longer than minimum for offset
xin1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
xin2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cross-coupled pair
xn3 on op x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn4 op on x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* precharge
xp7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* 0.5 pF on each output stretches regeneration over several 4 ns simulation steps; a faster
* latch is decided by the solver's start point, not by the input
xcop op vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcon on vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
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

.subckt quantizer y1p y1n y2p y2n vcm dec rst bit strobe vdd vss

* decide sequence: top plates open, bottom plates open, bottom plates shared, comparator fires
xdecb dec decb vdd vss inv
xd1 dec d1 d1b vdd vss lagr
xd2 d1 d2 d2b vdd vss lagr
xd3 d2 d3 d3b vdd vss lagr
xttop decb ttop ttop_b vdd vss drv2
xtbot d1b tbot tbot_b vdd vss drv2
* sharing ends as soon as dec falls, before the bottom plates reconnect
xsharen d2 dec sharen vdd vss nand2
* driven from sharen, so share is its inverted output
xshare sharen share_b share vdd vss drv2
xclkn d3 dec clkn vdd vss nand2
xclki clkn clki vdd vss inv
xclk clki clk vdd vss drv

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
xsa sp sn clk op on vdd vss strongarm

* output latch, cleared to d = -1 in reset
xopl op opfell vdd vss lowinv
xonl on onfell vdd vss lowinv
xlatch opfell onfell rst q qb vdd vss latch2
xbit q bit vdd vss drv

* strobe rises two delays after the decision and falls with the comparator's reset
* Two lag cells, because bit settles up to 2.3 ns after done at the fast corner and the
* interface asks for 2 ns more.
xdonen opfell onfell donen vdd vss nor2
xdone donen done vdd vss inv
xdd done dd ddb vdd vss lagr
xdd2 dd dd2 dd2b vdd vss lagr
xstbn done dd2 stbn vdd vss nand2
xstbi stbn stbi vdd vss inv
xstb stbi strobe vdd vss drv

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
.ends quantizer
