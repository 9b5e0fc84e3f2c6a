* Nenro sequencer

* One channel: capture, pair hold, request, transfer and retrack
.subckt pg_channel c rin vbp g wexp clr bit rb_other busy q x d db rb xs
+ tt_pk tt_pk_b tb_pk tb_pk_b tt_tr tt_tr_b tb_tr tb_tr_b xf xf_b xfp xfp_b xfn xfn_b vdd vss

xcb c cb vdd vss inv

* Blank for 240 ns after each peak capture and 100 ns after each retrack. Each blank has its
* own timer that starts from zero, so a capture right at the end of a blank still gets a whole
* blank. The longer one covers the kick of the peak capture at the fast corner, where 100 ns
* shrinks to 65 ns.
xtheld pb held heldb vbp vdd vss tmrl
xtsettled p settled settledb vbp rin vdd vss tmro

* Arm once the comparator is high after the blank, so a peak is always taken on a falling edge.
* The arm clears once the peak has been held for its blank, so no step of the solver can clear
* it first.
xseta cb settledb p seta vdd vss nor3
xla seta held rin arm armb vdd vss latch2

* peak capture
xsetp c armb settledb setp vdd vss nor3
xlp setp rt rin p pb vdd vss latch2

* trough capture, once the peak has been held through its blank; the pair clears with the peak
xsetr c p held setrb vdd vss nand3
xlr setrb p r rb vdd vss nlatch

* retrack timer from the trough capture
xtrt rb bexp bexpb vbp vdd vss tmrl

* Pair used, from a few nanoseconds into the transfer until the blank after its retrack ends.
* Set late, so the request holds the grant until the transfer latch has settled.
xlu xd settled u ub vdd vss latch

* Transferred in this cycle. Set from the transfer line behind its lag cell, which no solver
* step can raise before a grant has been held for 3 ns; the decision gate sees xs rise first.
xld xd clr rin d db vdd vss latch2

* request, while the other channel is idle and no strobe runs
xq rb u d busy q vdd vss nor4

* transfer from the grant until the shared timer expires
xlx g wexp rin x xb vdd vss latch2

* Transfer switches close a few nanoseconds after the grant, so the integrators' reset and
* the other channel's transfer switches are open first.
xxd x xd xdb vdd vss lagr

* transfer line held a few nanoseconds, so no switch closes onto a transfer still opening
xxs x xs xsb vdd vss lagf

* Retrack at the timer once the own transfer is over, or drop a pair that would wait on a
* channel with nothing under way. The retrack holds through the blank that follows it, so
* no step of the solver can end it before the peak latch has cleared.
xkeep d rb_other u keepb vdd vss aoi21
xsetrt bexpb xs keepb setrt vdd vss nor3
xlrt setrt settled rt rtb vdd vss latch

* feedback pair polarity
xxfp xd bit xfpb vdd vss nand2
xxfn xdb bit xfni vdd vss nor2

* line drivers
xdttpk pb tt_pk tt_pk_b vdd vss drv2s
xdtbpk pb tb_pk tb_pk_b vdd vss drv2sl
xdtttr rb tt_tr tt_tr_b vdd vss drv2s
xdtbtr rb tb_tr tb_tr_b vdd vss drv2sl
xdxf xd xf xf_b vdd vss drv2
xdxfp xfpb xfp_b xfp vdd vss drv2
xdxfn xfni xfn xfn_b vdd vss drv2
.ends pg_channel

* Toggle of two clocked transmission-gate latches, the master open while mclk is high and the
* slave while sclk is high; the two clocks never overlap
.subckt toggle mclk mclkb sclk sclkb q qb vdd vss

* master takes the inverse of q
xm1n qb mclk ma vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm1p qb mclkb ma vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm2 ma mb vdd vss inv
xm3 mb mk vdd vss inv
xm4n mk mclkb ma vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xm4p mk mclk ma vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
* storage nodes held as the latches' are
xcma ma vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* slave passes it on
xs1n mk sclk q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs1p mk sclkb q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2 q qb vdd vss inv
xs3 qb qk vdd vss inv
xs4n qk sclkb q vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs4p qk sclk q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
.ends toggle

.subckt phase_generator c1 c2 pd ready ib_seq bit strobe
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ chop_d chop_d_b chop_x chop_x_b rst rst_b cm_ph1 cm_ph2 tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b
+ dec rst_q vdd vss

* reset while powered down or while the bias is not ready
xreadyb ready readyb vdd vss inv
xrinn pd readyb rinn vdd vss nor2
xrin rinn rin vdd vss inv
xrq rinn rst_q vdd vss inv

* timer bias; long devices match the timers' sources
xdiode ib_seq ib_seq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* hold the bias lines off when powered down
xpdb pd pdb vdd vss inv
xoffp ib_seq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* wire load
cwp ib_seq vss 10f

* channels
xch1 c1 rin ib_seq g1 wexp clr bit rb2 busy1 q1 x1 d1 db1 rb1 xs1
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ vdd vss pg_channel
xch2 c2 rin ib_seq g2 wexp clr bit rb1 busy2 q2 x2 d2 db2 rb2 xs2
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ vdd vss pg_channel

* one transfer at a time
xmutex q1 q2 g1 g2 vdd vss mutex

* Transfer timer, held through the gap after a transfer, so the transfer latch stays cleared
* until it has settled.
xxnone xs1 xs2 xnone vdd vss nor2
xtw xnone wexp wexpb ib_seq vdd vss tmr

* Each channel's request waits for the other's transfer and its gap, for the strobe, and for
* the transfer timer to clear, so a grant never meets a transfer latch still held in reset.
xidle1 xs2 strobe wexp idle1 vdd vss nor3
xbusy1 idle1 busy1 vdd vss inv
xidle2 xs1 strobe wexp idle2 vdd vss nor3
xbusy2 idle2 busy2 vdd vss inv
xfree xs1 xs2 strobe freen vdd vss nor3
xfreeb freen freeb vdd vss inv

* decide once both channels have transferred and the last gap is over
xdec db1 db2 xs1 xs2 dec vdd vss nor4

* cycle ends a few nanoseconds into the strobe, which then lasts until the quantizer resets
xclr strobe clr clrb vdd vss lagr

* integrators leave reset at the first transfer
xlrun freeb rin run runb vdd vss latch
xdrst runb rst rst_b vdd vss drv2

* Chopper toggles once a decision: the master takes the new state while the decision runs,
* the slave passes it on from a few nanoseconds into the strobe. Its lines never overlap.
xdecb dec decb vdd vss inv
xmopen decb strobe mopen vdd vss nor2
xmopenb mopen mopenb vdd vss inv
xtog mopen mopenb clr clrb chq chqb vdd vss toggle
xchd chq chop_x chdi vdd vss nor2
xchx chqb chop_d chxi vdd vss nor2
xdchd chdi chop_d chop_d_b vdd vss drv2
xdchx chxi chop_x chop_x_b vdd vss drv2

* second integrator transfers for one timer period from the strobe
xlw2 strobe w2exp rin ws2 ws2b vdd vss latch2
* timer held through the gap after the transfer, as the first integrator's
xtw2 ws2sb w2exp w2expb ib_seq vdd vss tmr
xdxs2 ws2 xf_s2 xf_s2_b vdd vss drv2
xws2s ws2 ws2s ws2sb vdd vss lagf

* second integrator samples y1 from the end of its transfer, once the first is idle, until the
* decision
xsetc ws2s freeb dec setc vdd vss nor3
xlconn setc dec conn connb vdd vss latch
xdtts2 conn tt_s2 tt_s2_b vdd vss drv2
xdtbs2 conn tb_s2 tb_s2_b vdd vss drv2l

* common-mode feedback phases: ph1 during the second transfer and in reset, never overlapping ph2
xcmx ws2 runb cmx vdd vss nor2
xcmxb cmx cmxb vdd vss inv
xcm1 cmx cm_ph2 cm_ph1 vdd vss nor2
xcm2 cmxb cm_ph1 cm_ph2 vdd vss nor2
.ends phase_generator
