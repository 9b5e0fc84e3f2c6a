* Nenro sequencer

* One channel: pair capture, switch lines, transfer timer, retrack and blanking
.subckt pg_channel c rin vbp vbn g run_d xfz_other busy_other clr bit bitb
+ q done xfz busy tt_pk tb_pk tt_tr tb_tr xf xfp xfn vdd vss

* a peak needs the comparator high first, a trough needs a peak held for one delay; nothing
* is taken while blanked
xcb c cb vdd vss inv
xsa cb blank seta vdd vss nor2
xsp armb c blank setp vdd vss nor3
xpdb pdel pdelb vdd vss inv
xsr pdelb cb blank setr vdd vss nor3
* the arm clears one delay after the peak, so the peak capture never races it
xla seta pdel rin arm armb vdd vss latch2

* pair latches, cleared while the transfer timer has expired, on a drop and in reset
xrpn wdone drop rin rpn vdd vss nor3
xrp rpn rp vdd vss inv
xlp setp rp p pb vdd vss latch
xlr setr rp r rb vdd vss latch

* bottom plates open one delay after the top plates, the transfer one delay later
xpd p pdel vdd vss dly
xrd r rdel vdd vss dly
xrdd rdel rdel2 vdd vss dly

* transfer after the grant, the integrator release and the end of the other channel's transfer
xxfa g rdel2 run_d xfa vdd vss nand3
xxf xfa xfz_other xf vdd vss nor2
xxfb xf xfb vdd vss inv
xxfpn xfb bitb xfp vdd vss nor2
xxfnn xfb bit xfn vdd vss nor2

* transfer held one delay longer on its fall, so tracking restarts after it
xxfd xf xfd vdd vss dly
xxfzb xf xfd xfzb vdd vss nor2
xxfz xfzb xfz vdd vss inv

* tracking lines
xttpk p xfz tt_pk vdd vss nor2
xtbpk pdel xfz tb_pk vdd vss nor2
xtttr r xfz tt_tr vdd vss nor2
xtbtr rdel xfz tb_tr vdd vss nor2

* request while a pair is held and the channel has not transferred in this cycle
xq rb done q vdd vss nor2

* transfer timer and done latch; the timer runs on the extended line, so its output
* outlasts the transfer by one delay
xw xfz wdone vbp vdd vss dlyl
xld wdone clr rin done doneb vdd vss latch2

* drop a new pair that would wait on a channel with nothing under way
xdrop rb doneb busy_other drop vdd vss nor3

* blanking for one long delay after each capture of a peak and each retrack
xpdl p pdl pdlb vbp vbn rin vdd vss dlys
xbl1 p pdl both_low vdd vss nor2
xbl2 pb pdlb both_high vdd vss nor2
xbl both_low both_high blank vdd vss nor2

* busy for the other channel's drop rule
xbusyn r xfz done busyn vdd vss nor3
xbusy busyn busy vdd vss inv
.ends pg_channel

.subckt phase_generator c1 c2 pd ready ib_seq bit strobe
+ tt_pk1 tb_pk1 tt_tr1 tb_tr1 xf1 xfp1 xfn1
+ tt_pk2 tb_pk2 tt_tr2 tb_tr2 xf2 xfp2 xfn2
+ chop_d chop_x rst cm_ph1 cm_ph2 tt_s2 tb_s2 xf_s2 dec rst_q vdd vss

* reset while powered down or while the bias is not ready
xreadyb ready readyb vdd vss inv
xrinn pd readyb rinn vdd vss nor2
xrin rinn rin vdd vss inv
xrq rinn rst_q vdd vss inv

* delay-cell bias; long devices match the delay cells' sources
xdiode ib_seq ib_seq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmirror vbn ib_seq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xndiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* hold the bias lines off when powered down
xpdb pd pdb vdd vss inv
xoffp ib_seq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* wire load
cwp ib_seq vss 10f
cwn vbn vss 10f

xbitb bit bitb vdd vss inv

* channels
xch1 c1 rin ib_seq vbn g1 run_d xfz2 busy2 clr bit bitb q1 done1 xfz1 busy1
+ tt_pk1 tb_pk1 tt_tr1 tb_tr1 xf1 xfp1 xfn1 vdd vss pg_channel
xch2 c2 rin ib_seq vbn g2 run_d xfz1 busy1 clr bit bitb q2 done2 xfz2 busy2
+ tt_pk2 tb_pk2 tt_tr2 tb_tr2 xf2 xfp2 xfn2 vdd vss pg_channel

* one transfer at a time
xmutex q1 q2 g1 g2 vdd vss mutex

* integrators leave reset at the first grant after enable
xgany g1 g2 ganyn vdd vss nor2
xlrun ganyn_b rin run runb vdd vss latch
xganyb ganyn ganyn_b vdd vss inv
xrund run run_d vdd vss dly
xbrst runb rst vdd vss drv

* decide once both channels have transferred and neither transfer is still closing
xbothn done1 done2 bothn vdd vss nand2
xdec bothn xfz1 xfz2 dec vdd vss nor3

* chopper toggles on each strobe: a master latch follows the inverse state while the decision
* runs before the strobe, and the chopper latch takes it over from one delay into the strobe
xdecb dec decb vdd vss inv
xstrd strobe strobed vdd vss dly
xtake strobe strobed taken vdd vss nand2
xmset decb strobe chopq mset vdd vss nor3
xmrst decb strobe chopqb mrst vdd vss nor3
xlm mset mrst rin chopm chopmb vdd vss latch2
xsset taken chopmb sset vdd vss nor2
xsrst taken chopm srst vdd vss nor2
xls sset srst rin chopq chopqb vdd vss latch2

* chopper lines never overlap
xchd chopqb xdly chdi vdd vss nor2
xchx chopq ddly chxi vdd vss nor2
xchdd chdi ddly vdd vss dly
xchxd chxi xdly vdd vss dly
xbchd chdi chop_d vdd vss drv
xbchx chxi chop_x vdd vss drv

* second integrator transfers for one timer period after the strobe
xw2end ws2 w2done ib_seq vdd vss dlyl
xlw2 strobe w2done rin ws2 ws2b vdd vss latch2
xbxfs2 ws2 xf_s2 vdd vss drv
xws2d ws2 ws2d vdd vss dly
xws2dd ws2d ws2dd vdd vss dly
xws2ddd ws2dd ws2ddd vdd vss dly
xws2d4 ws2ddd ws2d4 vdd vss dly

* done latches clear for one delay, three delays after the strobe, once the chopper has settled
xws2dddb ws2ddd ws2dddb vdd vss inv
xclr ws2dddb ws2d4 clr vdd vss nor2

* second integrator's sampling pair stays on y1 through the first integrator's transfers,
* opens at the decision, and reconnects after its own transfer only while the first is idle
xquiet xfz1 xfz2 dec quiet vdd vss nor3
xfree ws2 ws2d free vdd vss nor2
xreconn quiet free reconnb vdd vss nand2
xreconnb reconnb reconn vdd vss inv
xlconn reconn dec conn connb vdd vss latch
xconnd conn connd vdd vss dly
xtbs2n conn connd tbs2n vdd vss nor2
xtbs2 tbs2n tb_s2 vdd vss inv
xtts2 connb tt_s2 vdd vss inv

* common-mode feedback phases: ph1 during the second transfer and in reset, never overlapping ph2
xcmx ws2b run cmx vdd vss nand2
xcm1 cmxb cm_ph2 cm_ph1 vdd vss nor2
xcm2 cmx cm_ph1 cm_ph2 vdd vss nor2
xcmxb cmx cmxb vdd vss inv
.ends phase_generator
