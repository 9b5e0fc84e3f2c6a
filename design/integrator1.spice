* First integrator

.subckt int1_network vdd vss in1 in2 vcm_in1 vcm_in2 y1p y1n sum_a sum_b ota_inp ota_inn ota_outp
+ ota_outn tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b
+ xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b
+ xfn2 xfn2_b chop_d chop_d_b chop_x chop_x_b rst rst_b

* No wire loads or bottom-plate estimates here: the drawn layout is extracted, and the layout
* comparison accepts no ideal element in the schematic.

* A peak plate pulls its summing node down, so sum_a, which integrates onto y1p, is the
* node that raises y1 when a peak plate is transferred to it.

* channel 1 sampling capacitors, 1 pF each
* two 0.5 pF units, the unit of the integration caps
xcin_pk1_1 tin_pk1 bin_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_pk1_2 tin_pk1 bin_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to the peak cap
xcin_tr1_1 tin_tr1 bin_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_tr1_2 tin_tr1 bin_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* feedback pair equals the input pair for full scale at TM = 1
xcfb_pk1_1 tfb_pk1 bfb_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_pk1_2 tfb_pk1 bfb_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to the feedback peak cap
xcfb_tr1_1 tfb_tr1 bfb_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_tr1_2 tfb_tr1 bfb_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* channel 1 peak capture
xtpk_in1 tin_pk1 vcm_in1 tt_pk1 tt_pk1_b vdd vss tgate
xtpk_fb1 tfb_pk1 vcm_in1 tt_pk1 tt_pk1_b vdd vss tgate
xbpk_in1 bin_pk1 in1 tb_pk1 tb_pk1_b vdd vss tgate
xbpk_fb1 bfb_pk1 in1 tb_pk1 tb_pk1_b vdd vss tgate

* channel 1 trough capture
xttr_in1 tin_tr1 vcm_in1 tt_tr1 tt_tr1_b vdd vss tgate
xttr_fb1 tfb_tr1 vcm_in1 tt_tr1 tt_tr1_b vdd vss tgate
xbtr_in1 bin_tr1 in1 tb_tr1 tb_tr1_b vdd vss tgate
xbtr_fb1 bfb_tr1 in1 tb_tr1 tb_tr1_b vdd vss tgate

* channel 1 input pair transfer
xxin_pk1 tin_pk1 sum_a xf1 xf1_b vdd vss tgate_small
xxin_tr1 tin_tr1 sum_b xf1 xf1_b vdd vss tgate_small
xxin_sh1 bin_pk1 bin_tr1 xf1 xf1_b vdd vss tgate_small

* channel 1 feedback pair transfer
xxfb_sh1 bfb_pk1 bfb_tr1 xf1 xf1_b vdd vss tgate_small
xxfp_pk1 tfb_pk1 sum_b xfp1 xfp1_b vdd vss tgate_small
xxfp_tr1 tfb_tr1 sum_a xfp1 xfp1_b vdd vss tgate_small
xxfn_pk1 tfb_pk1 sum_a xfn1 xfn1_b vdd vss tgate_small
xxfn_tr1 tfb_tr1 sum_b xfn1 xfn1_b vdd vss tgate_small

* channel 2 sampling capacitors, 1 pF each
* two 0.5 pF units, the unit of the integration caps
xcin_pk2_1 tin_pk2 bin_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_pk2_2 tin_pk2 bin_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to the peak cap
xcin_tr2_1 tin_tr2 bin_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_tr2_2 tin_tr2 bin_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* feedback pair equals the input pair for full scale at TM = 1
xcfb_pk2_1 tfb_pk2 bfb_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_pk2_2 tfb_pk2 bfb_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to the feedback peak cap
xcfb_tr2_1 tfb_tr2 bfb_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_tr2_2 tfb_tr2 bfb_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* channel 2 peak capture
xtpk_in2 tin_pk2 vcm_in2 tt_pk2 tt_pk2_b vdd vss tgate
xtpk_fb2 tfb_pk2 vcm_in2 tt_pk2 tt_pk2_b vdd vss tgate
xbpk_in2 bin_pk2 in2 tb_pk2 tb_pk2_b vdd vss tgate
xbpk_fb2 bfb_pk2 in2 tb_pk2 tb_pk2_b vdd vss tgate

* channel 2 trough capture
xttr_in2 tin_tr2 vcm_in2 tt_tr2 tt_tr2_b vdd vss tgate
xttr_fb2 tfb_tr2 vcm_in2 tt_tr2 tt_tr2_b vdd vss tgate
xbtr_in2 bin_tr2 in2 tb_tr2 tb_tr2_b vdd vss tgate
xbtr_fb2 bfb_tr2 in2 tb_tr2 tb_tr2_b vdd vss tgate

* channel 2 input pair transfer, crossed
xxin_pk2 tin_pk2 sum_b xf2 xf2_b vdd vss tgate_small
xxin_tr2 tin_tr2 sum_a xf2 xf2_b vdd vss tgate_small
xxin_sh2 bin_pk2 bin_tr2 xf2 xf2_b vdd vss tgate_small

* channel 2 feedback pair transfer
xxfb_sh2 bfb_pk2 bfb_tr2 xf2 xf2_b vdd vss tgate_small
xxfp_pk2 tfb_pk2 sum_b xfp2 xfp2_b vdd vss tgate_small
xxfp_tr2 tfb_tr2 sum_a xfp2 xfp2_b vdd vss tgate_small
xxfn_pk2 tfb_pk2 sum_a xfn2 xfn2_b vdd vss tgate_small
xxfn_tr2 tfb_tr2 sum_b xfn2 xfn2_b vdd vss tgate_small

* integration capacitors, 2.5 pF each
* five units, bottom plates on the driven output
xcint_p_1 sum_a y1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_2 sum_a y1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_3 sum_a y1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_4 sum_a y1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_5 sum_a y1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to cint_p
xcint_n_1 sum_b y1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_2 sum_b y1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_3 sum_b y1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_4 sum_b y1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_5 sum_b y1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* reset
xrst_p y1p sum_a rst rst_b vdd vss tgate_small
xrst_n y1n sum_b rst rst_b vdd vss tgate_small

* input chopper
xchi_dp sum_a ota_inn chop_d chop_d_b vdd vss tgate_small
xchi_dn sum_b ota_inp chop_d chop_d_b vdd vss tgate_small
xchi_xp sum_a ota_inp chop_x chop_x_b vdd vss tgate_small
xchi_xn sum_b ota_inn chop_x chop_x_b vdd vss tgate_small

* output chopper
* Two gates in parallel halve the series resistance that the OTA drives the loads through.
xcho_dp1 ota_outp y1p chop_d chop_d_b vdd vss tgate_small
xcho_dn1 ota_outn y1n chop_d chop_d_b vdd vss tgate_small
xcho_xp1 ota_outn y1p chop_x chop_x_b vdd vss tgate_small
xcho_xn1 ota_outp y1n chop_x chop_x_b vdd vss tgate_small
xcho_dp2 ota_outp y1p chop_d chop_d_b vdd vss tgate_small
xcho_dn2 ota_outn y1n chop_d chop_d_b vdd vss tgate_small
xcho_xp2 ota_outn y1p chop_x chop_x_b vdd vss tgate_small
xcho_xn2 ota_outp y1n chop_x chop_x_b vdd vss tgate_small

.ends int1_network

.subckt integrator1 vdd vss in1 in2 vcm_in1 vcm_in2 vcm_out ib pd y1p y1n tt_pk1 tt_pk1_b tb_pk1
+ tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2
+ tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d chop_d_b chop_x
+ chop_x_b rst rst_b cm_ph1 cm_ph2
* The network is a subcircuit of its own so that a loop bench can open it at the OTA outputs.
xota vdd vss ota_inp ota_inn ota_outp ota_outn vcm_out ib pd rst cm_ph1 cm_ph2 cmfb cmfb ota
xnetwork vdd vss in1 in2 vcm_in1 vcm_in2 y1p y1n sum_a sum_b ota_inp ota_inn ota_outp ota_outn
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b
+ tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b
+ chop_d chop_d_b chop_x chop_x_b rst rst_b int1_network
.ends integrator1
