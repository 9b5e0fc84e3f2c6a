* Nenro sequencer
*
* Every state is held in a keeper latch (gates.spice, keeper): a 20 fF state node that only a
* weak keeper holds, set low by an nfet stack and cleared high by a pfet stack. Each latch's
* set and clear stacks are gated by complementary signals or by conditions that exclude each
* other, so no latch sees both at once, and no step of the solver can swap one while both are
* off. Stack devices: nfets 1 to 1.5/0.15 (190 to 420 uA), pfets 1 to 2/0.25 (57 to 116 uA),
* each at least 15 times the keeper.

* One channel: capture, pair hold, request and retrack
.subckt pg_channel c rin rinn vbp g gb wexp strobe clrb bit rb_other xs_other q db rb xs xsb
+ tt_pk tt_pk_b tb_pk tb_pk_b tt_tr tt_tr_b tb_tr tb_tr_b xf xf_b xfp xfp_b xfn xfn_b vdd vss

xcb c cb vdd vss inv

* Retrack and arm (state node rts_b, low while retracking). Set in reset, and at the retrack
* timer once this channel's transfer switches are open, if the pair was used, or if the channel
* has transferred in this cycle while the other channel holds no pair (the pair is dropped).
* Cleared once the blank after the retrack has passed and the comparator is high, so the next
* peak is always taken on a falling edge.
xts0 rts_b rin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xts1 rts_b bexp t1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xts2 t1 xsb t2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xts3 t2 u vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xts4 t2 d t3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xts5 t3 rb_other vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* two pfets in series, each twice unit
xtc1 rts_b settledb t4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtc2 t4 cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkt rts_b rt vdd vss keeper
* Blank of 100 ns from the retrack, timed while the peak latch is clear, so the arm that ends
* the retrack does not also end the blank; its ramp is held at zero in reset, while the bias
* is off
xtsettled p settledb vbp rin vdd vss tmrb

* Peak capture (state node pb): set when the comparator falls while armed, cleared by the
* retrack. Set and clear are gated by the same node, so they never meet.
xps1 pb cb p1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xps2 p1 rts_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpc pb rts_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkp pb p vdd vss keeper
* blank of 240 ns from the peak capture; it covers the capture's kick at the fast corner
xtheld pb held heldb vbp vdd vss tmrl

* Trough capture (state node rb): set when the comparator rises after the peak's blank,
* cleared by the retrack
xrs1 rb c r1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xrs2 r1 held r2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xrs3 r2 rts_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xrc rb rts_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkr rb r vdd vss keeper
* retrack timer from the trough capture, about 240 ns
xtrt rb bexp bexpb vbp vdd vss tmrl

* Transferred in this cycle (state node db): set as the transfer timer expires under this
* channel's grant, cleared a few nanoseconds into the strobe and in reset. The grant lasts
* while the request does, and the request falls through this latch, so the grant that gates
* its set stack ends only after it has set.
xds1 db wexp d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xds2 d1 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdc1 db clrb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdc2 db rinn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkd db d vdd vss keeper

* Pair used (state node ub): set once the done latch has set, while this channel's transfer
* line is still held, so only the pair that was transferred is marked; cleared once the
* retrack has raised the trough bottom-plate line, which blocks the request from then on
xus1 ub d u1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xus2 u1 xs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xuc ub tb_tr_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xku ub u vdd vss keeper

* Request once a new pair is held and its trough bottom-plate line has fallen, so the
* transfer closes only after the input switch has opened, while the channel has not
* transferred in this cycle and the pair is unused, and neither the other channel's transfer
* line nor a strobe is up. No term depends on this channel's own grant, so the request cannot
* end a grant before the done latch has set.
xq tb_tr d u xs_other strobe q vdd vss nor5

* Transfer line held a few nanoseconds after the grant ends, so the other channel's request
* waits until this channel's transfer switches are open and the transfer timer has cleared
xxs g xs xsb vdd vss lagf

* feedback pair polarity during the transfer
xxfp g bit xfpb vdd vss nand2
xxfn gb bit xfni vdd vss nor2

* line drivers; the bottom-plate lines open a few nanoseconds after the top-plate lines
xdttpk pb tt_pk tt_pk_b vdd vss drv2s
xdtbpk pb tb_pk tb_pk_b vdd vss drv2sl
xdtttr rb tt_tr tt_tr_b vdd vss drv2s
xdtbtr rb tb_tr tb_tr_b vdd vss drv2sl
xdxf g xf xf_b vdd vss drv2
xdxfp xfpb xfp_b xfp vdd vss drv2
xdxfn xfni xfn xfn_b vdd vss drv2
.ends pg_channel

.subckt phase_generator c1 c2 pd ready ib_seq bit strobe
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ chop_d chop_d_b chop_x chop_x_b rst rst_b cm_ph1 cm_ph2 tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b
+ dec rst_q vdd vss

* Reset (rst_q, also the quantizer's) while powered down or while the bias is not ready
xpdb pd pdb vdd vss inv
xrin pdb ready rst_q vdd vss nand2
xrinn rst_q rinn vdd vss inv

* timer bias; long devices match the timers' sources
xdiode ib_seq ib_seq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* hold the bias line off when powered down
xoffp ib_seq pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* wire load
cwp ib_seq vss 10f

* channels
xch1 c1 rst_q rinn ib_seq g1 g1b wexp strobe clrb bit rb2 xs2 q1 db1 rb1 xs1 xs1b
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ vdd vss pg_channel
xch2 c2 rst_q rinn ib_seq g2 g2b wexp strobe clrb bit rb1 xs1 q2 db2 rb2 xs2 xs2b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ vdd vss pg_channel

* one transfer at a time; a grant lasts while its request does, so until the granted channel's
* done latch has set
xmutex q1 q2 g1 g2 g1b g2b vdd vss mutex

* Transfer timer, 100 ns from a grant, cleared as soon as no grant is up; the next grant waits
* for the transfer line's lag of a few nanoseconds, against the timer's 1 ns to clear
xxnone g1 g2 xnone vdd vss nor2
xtw xnone wexp wexpb ib_seq vdd vss tmr

* decide once both channels have transferred and both transfer lines have fallen
xdec db1 db2 xs1 xs2 dec vdd vss nor4

* the cycle ends a few nanoseconds into the strobe, which then lasts until the quantizer resets
xclr strobe clr clrb vdd vss lagr

* integrators held in reset with the sequencer
xdrst rst_q rst rst_b vdd vss drv2

* Chopper toggle of two keeper latches: m takes the inverse of the chopper state while the
* decision runs and before the strobe, and the state (node chs_b) takes m from a few
* nanoseconds into the strobe. The two windows never overlap. The state clears in reset, and m
* follows it at the first decision.
xdecb dec decb vdd vss inv
xmopen decb strobe mopen vdd vss nor2
xmopenb mopen mopenb vdd vss inv
xms1 mb mopen m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xms2 m1 chs_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmc1 mb mopenb m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmc2 m2 chs_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkm mb m vdd vss keeper
xss1 chs_b clr s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xss2 s1 m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsc1 chs_b clrb s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsc2 s2 m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsc3 chs_b rinn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xks chs_b chq vdd vss keeper
* chopper lines break before make
xchd chq chop_x chdi vdd vss nor2
xchx chs_b chop_d chxi vdd vss nor2
xdchd chdi chop_d chop_d_b vdd vss drv2
xdchx chxi chop_x chop_x_b vdd vss drv2

* Second integrator's transfer (state node ws2b): from the strobe until the first transfer of
* the first integrator in the next cycle ends (as the transfer timer expires), at least 100 ns.
* Also set in reset, where it empties the sampling pair into the shorted integrator.
xws1 ws2b strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xws2 ws2b rst_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xwc1 ws2b wexpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xkw ws2b ws2 vdd vss keeper
xdxs2 ws2 xf_s2 xf_s2_b vdd vss drv2

* Second integrator samples y1 (state node connb) from the end of its transfer, once both
* transfer lines of the first have fallen, until the decision
xcs1 connb ws2b c1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcs2 c1n xs1b c2n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcs3 c2n xs2b c3n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcs4 c3n decb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcc1 connb decb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcc2 connb rinn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xkc connb conn vdd vss keeper
xdtts2 conn tt_s2 tt_s2_b vdd vss drv2
xdtbs2 conn tb_s2 tb_s2_b vdd vss drv2l

* common-mode feedback phases: ph1 during the second transfer (and so in reset), never
* overlapping ph2
xcm1 ws2b cm_ph2 cm_ph1 vdd vss nor2
xcm2 ws2 cm_ph1 cm_ph2 vdd vss nor2
.ends phase_generator
