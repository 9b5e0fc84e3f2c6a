* Nenro core

.subckt nenro_core vdd vss in1 in2 pd bit strobe

* references and bias currents
xbias vdd vss pd vcm_in1 vcm_in2 vcm_out vref1 vref2 ib_ota1 ib_ota2 ib_det1 ib_det2 ib_seq ready bias

* peak-instant detectors
xdet1 vdd vss in1 c1 ib_det1 vref1 pd peak_detector
xdet2 vdd vss in2 c2 ib_det2 vref2 pd peak_detector

* sequencer
xseq c1 c2 pd ready ib_seq bit strobe
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ chop_d chop_d_b chop_x chop_x_b rst rst_b cm_ph1 cm_ph2 tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b
+ dec rst_q vdd vss phase_generator

* loop filter
xint1 vdd vss in1 in2 vcm_in1 vcm_in2 vcm_out ib_ota1 pd y1p y1n tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b
+ tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b
+ tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d chop_d_b chop_x chop_x_b
+ rst rst_b cm_ph1 cm_ph2 integrator1
xint2 vdd vss y1p y1n vcm_out ib_ota2 pd y2p y2n tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b rst rst_b
+ cm_ph1 cm_ph2 integrator2

* quantizer
xquant y1p y1n y2p y2n vcm_out dec rst_q bit strobe vdd vss quantizer

* wire load, switch lines run the length of the integrator array
cw1 tt_pk1 vss 20f
cw2 tb_pk1 vss 20f
cw3 tt_tr1 vss 20f
cw4 tb_tr1 vss 20f
cw5 xf1 vss 20f
cw6 xfp1 vss 20f
cw7 xfn1 vss 20f
cw8 tt_pk2 vss 20f
cw9 tb_pk2 vss 20f
cw10 tt_tr2 vss 20f
cw11 tb_tr2 vss 20f
cw12 xf2 vss 20f
cw13 xfp2 vss 20f
cw14 xfn2 vss 20f
cw15 chop_d vss 20f
cw16 chop_x vss 20f
cw17 rst vss 20f
cw18 cm_ph1 vss 20f
cw19 cm_ph2 vss 20f
cw20 tt_s2 vss 10f
cw21 tb_s2 vss 10f
cw22 xf_s2 vss 10f
* wire load, complement lines beside them
cw31 tt_pk1_b vss 20f
cw32 tb_pk1_b vss 20f
cw33 tt_tr1_b vss 20f
cw34 tb_tr1_b vss 20f
cw35 xf1_b vss 20f
cw36 xfp1_b vss 20f
cw37 xfn1_b vss 20f
cw38 tt_pk2_b vss 20f
cw39 tb_pk2_b vss 20f
cw40 tt_tr2_b vss 20f
cw41 tb_tr2_b vss 20f
cw42 xf2_b vss 20f
cw43 xfp2_b vss 20f
cw44 xfn2_b vss 20f
cw45 chop_d_b vss 20f
cw46 chop_x_b vss 20f
cw47 rst_b vss 20f
cw48 tt_s2_b vss 10f
cw49 tb_s2_b vss 10f
cw50 xf_s2_b vss 10f
* wire load, analog nets between blocks
cw23 c1 vss 5f
cw24 c2 vss 5f
cw25 y1p vss 10f
cw26 y1n vss 10f
cw27 y2p vss 5f
cw28 y2n vss 5f
cw29 in1 vss 10f
cw30 in2 vss 10f
.ends nenro_core
