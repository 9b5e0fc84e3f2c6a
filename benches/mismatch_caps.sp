* First integrator capacitor ratios

* one 1 MHz drive on every top plate, one ammeter on every capacitor's bottom plates
* Every unit is its own instance, as in the first integrator, so each takes its own draw.
vdrive drive 0 dc 0 ac 1

* channel 1 input and feedback pairs, two 0.5 pF units each as in the first integrator
xcin_pk1_1 drive b_cin_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_pk1_2 drive b_cin_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cin_pk1 b_cin_pk1 0 0
xcin_tr1_1 drive b_cin_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_tr1_2 drive b_cin_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cin_tr1 b_cin_tr1 0 0
xcfb_pk1_1 drive b_cfb_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_pk1_2 drive b_cfb_pk1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cfb_pk1 b_cfb_pk1 0 0
xcfb_tr1_1 drive b_cfb_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_tr1_2 drive b_cfb_tr1 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cfb_tr1 b_cfb_tr1 0 0

* channel 2 input and feedback pairs, two 0.5 pF units each as in the first integrator
xcin_pk2_1 drive b_cin_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_pk2_2 drive b_cin_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cin_pk2 b_cin_pk2 0 0
xcin_tr2_1 drive b_cin_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcin_tr2_2 drive b_cin_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cin_tr2 b_cin_tr2 0 0
xcfb_pk2_1 drive b_cfb_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_pk2_2 drive b_cfb_pk2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cfb_pk2 b_cfb_pk2 0 0
xcfb_tr2_1 drive b_cfb_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfb_tr2_2 drive b_cfb_tr2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cfb_tr2 b_cfb_tr2 0 0

* integration caps, five units each
xcint_p_1 drive b_cint_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_2 drive b_cint_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_3 drive b_cint_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_4 drive b_cint_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_p_5 drive b_cint_p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cint_p b_cint_p 0 0
xcint_n_1 drive b_cint_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_2 drive b_cint_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_3 drive b_cint_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_4 drive b_cint_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcint_n_5 drive b_cint_n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
vam_cint_n b_cint_n 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg

* measure each group by its current
let cin_pk1 = abs(imag(i(vam_cin_pk1)))/(2*pi*1e6)
let cin_tr1 = abs(imag(i(vam_cin_tr1)))/(2*pi*1e6)
let cfb_pk1 = abs(imag(i(vam_cfb_pk1)))/(2*pi*1e6)
let cfb_tr1 = abs(imag(i(vam_cfb_tr1)))/(2*pi*1e6)
let cin_pk2 = abs(imag(i(vam_cin_pk2)))/(2*pi*1e6)
let cin_tr2 = abs(imag(i(vam_cin_tr2)))/(2*pi*1e6)
let cfb_pk2 = abs(imag(i(vam_cfb_pk2)))/(2*pi*1e6)
let cfb_tr2 = abs(imag(i(vam_cfb_tr2)))/(2*pi*1e6)
let cint_p = abs(imag(i(vam_cint_p)))/(2*pi*1e6)
let cint_n = abs(imag(i(vam_cint_n)))/(2*pi*1e6)

* combine each pair
* A pair moves 2 Cp Ct/(Cp + Ct) times its sampled 2X, the series value doubled, because
* its bottom plates are shorted while the top plates go to the summing nodes.
let in1 = 2*cin_pk1*cin_tr1/(cin_pk1 + cin_tr1)
let fb1 = 2*cfb_pk1*cfb_tr1/(cfb_pk1 + cfb_tr1)
let in2 = 2*cin_pk2*cin_tr2/(cin_pk2 + cin_tr2)
let fb2 = 2*cfb_pk2*cfb_tr2/(cfb_pk2 + cfb_tr2)
let ratio1 = in1/fb1
let ratio2 = in2/fb2
let feedback_ratio = fb2/fb1
let pair_mean = (cin_pk1 + cin_tr1 + cfb_pk1 + cfb_tr1 + cin_pk2 + cin_tr2 + cfb_pk2 + cfb_tr2)/8
let int_ratio_p = cint_p/pair_mean
let int_ratio_n = cint_n/pair_mean
let pair_pf = 1e12*pair_mean

* convert to TM error at |TM| = 0.6 (X1 + X2 = 0.4 V)
* Charge balance gives mean(d) = (in1 X1 - in2 X2)/(fb1 X1 + fb2 X2).
let tm_error_pos = (in1*0.32 - in2*0.08)/(fb1*0.32 + fb2*0.08) - 0.6
let tm_error_neg = (in1*0.08 - in2*0.32)/(fb1*0.08 + fb2*0.32) + 0.6

* print the figures
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "feedback_ratio = $&feedback_ratio"
echo "int_ratio_p = $&int_ratio_p"
echo "int_ratio_n = $&int_ratio_n"
echo "pair_pf = $&pair_pf"
echo "tm_error_pos = $&tm_error_pos"
echo "tm_error_neg = $&tm_error_neg"
.endc
.end
