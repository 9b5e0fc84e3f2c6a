* Sequencer with comparator edges deleted and added, over the channel phase

.include $ROOT/design/phase_generator.spice
.include $ROOT/design/quantizer.spice
.options klu bypass=1
* Damp the trapezoidal rule: its ringing over a 2 ns step flipped latches with no input active.
.options xmu=0.4
* The default dynamic gmin stepping ends here in a false operating point with the latches at
* mid-supply, which lets a transfer line pulse at the start; the fixed ladder finds the reset state.
.options gminsteps=50

.param alpha=30 per=1u
.param rise1=0.3u rise2={0.3u + alpha/360*per}

vdd vdd 0 {vdd}
vpd pds 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pds pd 1k
vrdy rdys 0 {vdd}
rrdy rdys ready 1k
iseq ib_seq 0 2u

* comparator outputs: channel 2 loses its whole high phase in cycle 3 and gains a 30 ns pulse in
* cycle 5; channel 1 stays high through its low phase in cycle 7
vc1 c1a 0 pulse(0 {vdd} {rise1} 1n 1n {per/2-1n} {per})
vc1x c1b c1a pwl(0 0 {rise1+7.5*per} 0 {rise1+7.5*per+1n} {vdd} {rise1+8*per-1n} {vdd} {rise1+8*per} 0)
vc2 c2a 0 pulse(0 {vdd} {rise2} 1n 1n {per/2-1n} {per})
vc2x c2b c2a pwl(0 0 {rise2+3*per-5n} 0 {rise2+3*per-4n} {-vdd} {rise2+3.5*per+4n} {-vdd} {rise2+3.5*per+5n} 0
+ {rise2+5.7*per} 0 {rise2+5.7*per+1n} {vdd} {rise2+5.7*per+30n} {vdd} {rise2+5.7*per+31n} 0)
rc1 c1b c1 1k
rc2 c2b c2 1k

* integrator outputs held apart, so every decision is +1
vy1p y1p 0 0.95
vy1n y1n 0 0.85
vy2p y2p 0 0.9
vy2n y2n 0 0.9
vcm vcm 0 0.9

xpg c1 c2 pd ready ib_seq bit strobe
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ chop_d chop_d_b chop_x chop_x_b rst rst_b cm_ph1 cm_ph2 tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b
+ dec rst_q vdd 0 phase_generator
xq y1p y1n y2p y2n vcm dec rst_q bit strobe vdd 0 quantizer

* switch-line loads, two tgates each
xl1 tt_pk1 tt_pk1_b vdd 0 gload
xl2 tb_pk1 tb_pk1_b vdd 0 gload
xl3 tt_tr1 tt_tr1_b vdd 0 gload
xl4 tb_tr1 tb_tr1_b vdd 0 gload
xl5 xf1 xf1_b vdd 0 gload_small
xl6 tt_pk2 tt_pk2_b vdd 0 gload
xl7 tb_pk2 tb_pk2_b vdd 0 gload
xl8 tt_tr2 tt_tr2_b vdd 0 gload
xl9 tb_tr2 tb_tr2_b vdd 0 gload
xl10 xf2 xf2_b vdd 0 gload_small
.subckt gload en enb vdd vss
xa a1 b1 en enb vdd vss tgate
xb a2 b2 en enb vdd vss tgate
.ends gload
.subckt gload_small en enb vdd vss
xa a1 b1 en enb vdd vss tgate_small
xb a2 b2 en enb vdd vss tgate_small
.ends gload_small

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xf1 xf2 strobe
set run = 0
foreach angle 30 90 180 270
  alterparam alpha = $angle
  reset
  tran 2n 12u
  set name = seq_{$run}.txt
  wrdata $name v(xf1) v(xf2) v(strobe)
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
