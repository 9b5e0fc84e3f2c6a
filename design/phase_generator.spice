* Nenro sequencer

* One channel: edge capture, pair latches, switch lines, transfer timer, retrack and blanking
.subckt pg_channel c rin vbp g run_d xfz_other busy_other clr bit
+ q done xfz busy tt_pk tb_pk tt_tr tb_tr xf xfp xfn vdd vss

* comparator edges
xcd c cd vdd vss dly
xcb c cb vdd vss inv
xcdb cd cdb vdd vss inv
xfe c cdb fall vdd vss nor2
xre cb cd rise vdd vss nor2

* accept an edge only outside blanking, a trough only after a peak
xfallb fall fallb vdd vss inv
xriseb rise riseb vdd vss inv
xsetp fallb blank setp vdd vss nor2
xsetr riseb blank pb setr vdd vss nor3

* pair latches, cleared on retrack and reset
xrpn retrack rin rpn vdd vss nor2
xrp rpn rp vdd vss inv
xlp setp rp p pb vdd vss latch
xlr setr rp r rb vdd vss latch

* bottom plates open one delay after the top plates
xpd p pd vdd vss dly
xrd r rd vdd vss dly
xrdd rd rdd vdd vss dly

* transfer line held a delay longer on its fall, so tracking restarts after it
xxfd xf xfd vdd vss dly
xxfzn xf xfd xfzn vdd vss nor2
xxfz xfzn xfz vdd vss inv

* tracking lines
xttpk p xfz ttpki vdd vss nor2
xtbpk pd xfz tbpki vdd vss nor2
xtttr r xfz tttri vdd vss nor2
xtbtr rd xfz tbtri vdd vss nor2
xbttpk ttpki tt_pk vdd vss drv
xbtbpk tbpki tb_pk vdd vss drv
xbtttr tttri tt_tr vdd vss drv
xbtbtr tbtri tb_tr vdd vss drv

* request while a pair is held and the channel has not transferred in this cycle
xq rb done q vdd vss nor2

* transfer after the grant, the bottom plates' opening, the integrator release and the other channel's transfer
xxfa g rdd run_d xfa vdd vss nand3
xxf xfa xfz_other xfi vdd vss nor2
xbxf xfi xf vdd vss drv
xbitb bit bitb vdd vss inv
xxfpn xfi bit xfpn vdd vss nand2
xxfnn xfi bitb xfnn vdd vss nand2
xxfpi xfpn xfpi vdd vss inv
xxfni xfnn xfni vdd vss inv
xbxfp xfpi xfp vdd vss drv
xbxfn xfni xfn vdd vss drv

* transfer timer and done latch
xw xfi wdone vbp vdd vss dlyl
xclrn clr rin clrn vdd vss nor2
xclrr clrn clrr vdd vss inv
xld wdone clrr done doneb vdd vss latch

* retrack on the fall of the grant, or drop a new pair that would wait on an idle channel
xgd g gd vdd vss dly
xgdb gd gdb vdd vss inv
xgfall g gdb gfall vdd vss nor2
xdrop rb doneb busy_other drop vdd vss nor3
xretn gfall drop retn vdd vss nor2
xret retn retrack vdd vss inv

* blanking after each accepted edge and each retrack
xpe pb pd pedge vdd vss nor2
xre2 rb rd redge vdd vss nor2
xbsn pedge redge retrack bsetn vdd vss nor3
xbs bsetn bset vdd vss inv
xbend blank bdone vbp vdd vss dlyl
xbrn bdone rin brn vdd vss nor2
xbr brn br vdd vss inv
xlb bset br blank blankb vdd vss latch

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
xrq rin rst_q vdd vss drv

* delay-cell bias; long devices for matching to the delay cells' sources
xdiode ib_seq ib_seq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpdb pd pdb vdd vss inv
* holds the bias line at the supply when powered down
xoff ib_seq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cbias ib_seq vss 10f

* channels
xch1 c1 rin ib_seq g1 run_d xfz2 busy2 clr bit q1 done1 xfz1 busy1 tt_pk1 tb_pk1 tt_tr1 tb_tr1 xf1 xfp1 xfn1 vdd vss pg_channel
xch2 c2 rin ib_seq g2 run_d xfz1 busy1 clr bit q2 done2 xfz2 busy2 tt_pk2 tb_pk2 tt_tr2 tb_tr2 xf2 xfp2 xfn2 vdd vss pg_channel

* one transfer at a time
xmutex q1 q2 g1 g2 vdd vss mutex

* integrators leave reset at the first grant after enable
xgany g1 g2 ganyn vdd vss nor2
xganyb ganyn gany vdd vss inv
xlrun gany rin run runb vdd vss latch
xrund run run_d vdd vss dly
xbrst runb rst vdd vss drv

* decide once both channels have transferred and no transfer is closing
xbothn done1 done2 bothn vdd vss nand2
xxfanyn xfz1 xfz2 xfanyn vdd vss nor2
xxfany xfanyn xfany vdd vss inv
xdec bothn xfany deci vdd vss nor2
xbdec deci dec vdd vss drv

* done latches clear a delay after the strobe
xclr strobe clr vdd vss dly

* chopper toggles on each strobe, with non-overlapping lines
xrinb rin rinb vdd vss inv
xchop chopqb strobe rinb chopq chopqb vdd vss dff
xchd chopqb xdly chdi vdd vss nor2
xchx chopq ddly chxi vdd vss nor2
xchdd chdi ddly vdd vss dly
xchxd chxi xdly vdd vss dly
xbchd chdi chop_d vdd vss drv
xbchx chxi chop_x vdd vss drv

* second integrator transfers for one long delay after the strobe
xw2end ws2 w2done ib_seq vdd vss dlyl
xw2rn w2done rin w2rn vdd vss nor2
xw2r w2rn w2r vdd vss inv
xlw2 strobe w2r ws2 ws2b vdd vss latch
xbxfs2 ws2 xf_s2 vdd vss drv
xws2d ws2 ws2d vdd vss dly
xws2zn ws2 ws2d ws2zn vdd vss nor2
xws2z ws2zn ws2z vdd vss inv

* common-mode feedback phases: ph1 during the second transfer and in reset
xcmxn ws2 runb cmxn vdd vss nor2
xcmx cmxn cmx vdd vss inv
xcm1 cmxn cm2dly cm1i vdd vss nor2
xcm2 cmx cm1dly cm2i vdd vss nor2
xcm1d cm1i cm1dly vdd vss dly
xcm2d cm2i cm2dly vdd vss dly
xbcm1 cm1i cm_ph1 vdd vss drv
xbcm2 cm2i cm_ph2 vdd vss drv

* second integrator samples y1 only while the first is idle
xconn_s xfany ws2z dec conns vdd vss nor3
xconn_rn dec ws2 connrn vdd vss nor2
xconn_r connrn connr vdd vss inv
xlconn conns connr conn connb vdd vss latch
xconnd conn connd vdd vss dly
xtbs2n conn connd tbs2n vdd vss nor2
xtbs2 tbs2n tbs2i vdd vss inv
xbtts2 conn tt_s2 vdd vss drv
xbtbs2 tbs2i tb_s2 vdd vss drv
.ends phase_generator
