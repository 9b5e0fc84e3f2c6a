* Second integrator

.subckt int2_network vdd vss y1p y1n vcm_out y2p y2n sum_a sum_b tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2
+ xf_s2_b rst rst_b

* sampling capacitors, 1 pF each
* two 0.5 pF units, the unit of the integration caps
xcs_p_1 ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs_p_2 ts_p bs_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to cs_p
xcs_n_1 ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs_n_2 ts_n bs_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* sampling of y1
xts_p ts_p vcm_out tt_s2 tt_s2_b vdd vss tgate_small
xts_n ts_n vcm_out tt_s2 tt_s2_b vdd vss tgate_small
xbs_p bs_p y1p tb_s2 tb_s2_b vdd vss tgate_small
xbs_n bs_n y1n tb_s2 tb_s2_b vdd vss tgate_small

* transfer
xxs_p ts_p sum_a xf_s2 xf_s2_b vdd vss tgate_small
xxs_n ts_n sum_b xf_s2 xf_s2_b vdd vss tgate_small
xxs_sh bs_p bs_n xf_s2 xf_s2_b vdd vss tgate_small

* integration capacitors, 2 pF each
* four units, bottom plates on the driven output
xcint_p_1 sum_a y2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_2 sum_a y2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_3 sum_a y2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_4 sum_a y2p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* matched to cint_p
xcint_n_1 sum_b y2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_2 sum_b y2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_3 sum_b y2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_4 sum_b y2n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* output compensation
* The OTA runs at 0.4 of the first integrator's current here, which lowers its folding
* pole, so a unit on each output keeps 55 degrees in hold with only the quantizer load.
xcomp_p y2p vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ one 0.5 pF unit
xcomp_n y2n vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  $ matched to xcomp_p

* reset
xrst_p y2p sum_a rst rst_b vdd vss tgate_small
xrst_n y2n sum_b rst rst_b vdd vss tgate_small

* MIM bottom plates, 3 % of each
cbp_bs_p bs_p vss 30f
cbp_bs_n bs_n vss 30f
cbp_y2p y2p vss 60f
cbp_y2n y2n vss 60f

* wire load, with 2 fF for each switch terminal
cw_ts_p ts_p vss 6f
cw_ts_n ts_n vss 6f
cw_bs_p bs_p vss 6f
cw_bs_n bs_n vss 6f
cw_sum_a sum_a vss 9f
cw_sum_b sum_b vss 9f
cw_y2p y2p vss 7f
cw_y2n y2n vss 7f
cw_y1p y1p vss 2f
cw_y1n y1n vss 2f
cw_vcm_out vcm_out vss 4f
.ends int2_network

.subckt integrator2 vdd vss y1p y1n vcm_out ib pd y2p y2n tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b
+ rst rst_b cm_ph1 cm_ph2
* sum_a integrates onto y2p, so it drives the inverting input
* The network is a subcircuit of its own so that a loop bench can open it at the OTA outputs.
xota vdd vss sum_b sum_a y2p y2n vcm_out ib pd rst cm_ph1 cm_ph2 cmfb cmfb ota_wired
xnetwork vdd vss y1p y1n vcm_out y2p y2n sum_a sum_b tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b rst
+ rst_b int2_network
.ends integrator2
