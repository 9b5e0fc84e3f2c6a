* First integrator offset, direct and chopped

.include $ROOT/design/integrator1.spice

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 10u
vcm_in1 vcm_in1 0 {vdd/2}
vcm_in2 vcm_in2 0 {vdd/2}
vcm_out vcm_out 0 {vdd/2}

* both channels held at 0.8 V through their source resistance
* Peak and trough plates then sample the same level, so every charge that reaches the
* integration caps comes from the OTA offset and the switches.
vsrc src 0 0.8
rin1 src in1 1k
rin2 src in2 1k

* capture lines, the same every 1 us cycle
vtt_pk1 tt_pk1 0 pwl(0 {vdd} 300n {vdd} 301n 0 673n 0 674n {vdd} 1000n {vdd}) r=0
vtb_pk1 tb_pk1 0 pwl(0 {vdd} 303n {vdd} 304n 0 673n 0 674n {vdd} 1000n {vdd}) r=0
vtt_tr1 tt_tr1 0 pwl(0 {vdd} 550n {vdd} 551n 0 673n 0 674n {vdd} 1000n {vdd}) r=0
vtb_tr1 tb_tr1 0 pwl(0 {vdd} 553n {vdd} 554n 0 673n 0 674n {vdd} 1000n {vdd}) r=0
vtt_pk2 tt_pk2 0 pwl(0 {vdd} 310n {vdd} 311n 0 803n 0 804n {vdd} 1000n {vdd}) r=0
vtb_pk2 tb_pk2 0 pwl(0 {vdd} 313n {vdd} 314n 0 803n 0 804n {vdd} 1000n {vdd}) r=0
vtt_tr2 tt_tr2 0 pwl(0 {vdd} 560n {vdd} 561n 0 803n 0 804n {vdd} 1000n {vdd}) r=0
vtb_tr2 tb_tr2 0 pwl(0 {vdd} 563n {vdd} 564n 0 803n 0 804n {vdd} 1000n {vdd}) r=0

* transfers, channel 1 then channel 2
vxf1 xf1 0 pwl(0 0 570n 0 571n {vdd} 669n {vdd} 670n 0 1000n 0) r=0
vxf2 xf2 0 pwl(0 0 700n 0 701n {vdd} 799n {vdd} 800n 0 1000n 0) r=0

* feedback pairs, d = +1, +1, -1, +1, -1, -1, +1
vxfp1 xfp1 0 pwl(0n 0 570n 0 571n {vdd} 669n {vdd} 670n 0 1570n 0 1571n {vdd} 1669n {vdd}
+ 1670n 0 3570n 0 3571n {vdd} 3669n {vdd} 3670n 0 6570n 0 6571n {vdd} 6669n {vdd} 6670n 0)
vxfn1 xfn1 0 pwl(0n 0 2570n 0 2571n {vdd} 2669n {vdd} 2670n 0 4570n 0 4571n {vdd} 4669n {vdd}
+ 4670n 0 5570n 0 5571n {vdd} 5669n {vdd} 5670n 0)
vxfp2 xfp2 0 pwl(0n 0 700n 0 701n {vdd} 799n {vdd} 800n 0 1700n 0 1701n {vdd} 1799n {vdd}
+ 1800n 0 3700n 0 3701n {vdd} 3799n {vdd} 3800n 0 6700n 0 6701n {vdd} 6799n {vdd} 6800n 0)
vxfn2 xfn2 0 pwl(0n 0 2700n 0 2701n {vdd} 2799n {vdd} 2800n 0 4700n 0 4701n {vdd} 4799n {vdd}
+ 4800n 0 5700n 0 5701n {vdd} 5799n {vdd} 5800n 0)

* chopper, held direct for cycles 0 to 2, then toggled at every decision
* Cycles 3 to 6 take each pairing of chopper state and d once.
vchop_d chop_d 0 pwl(0n {vdd} 2815n {vdd} 2816n 0 3818n 0 3819n {vdd} 4815n {vdd} 4816n 0
+ 5818n 0 5819n {vdd})
vchop_x chop_x 0 pwl(0n 0 2818n 0 2819n {vdd} 3815n {vdd} 3816n 0 4818n 0 4819n {vdd}
+ 5815n {vdd} 5816n 0)

* reset and common-mode refresh
vrst rst 0 pwl(0 {vdd} 570n {vdd} 571n 0)

* complement lines
btt_pk1_b tt_pk1_b 0 v={vdd}-v(tt_pk1)
btb_pk1_b tb_pk1_b 0 v={vdd}-v(tb_pk1)
btt_tr1_b tt_tr1_b 0 v={vdd}-v(tt_tr1)
btb_tr1_b tb_tr1_b 0 v={vdd}-v(tb_tr1)
btt_pk2_b tt_pk2_b 0 v={vdd}-v(tt_pk2)
btb_pk2_b tb_pk2_b 0 v={vdd}-v(tb_pk2)
btt_tr2_b tt_tr2_b 0 v={vdd}-v(tt_tr2)
btb_tr2_b tb_tr2_b 0 v={vdd}-v(tb_tr2)
bxf1_b xf1_b 0 v={vdd}-v(xf1)
bxf2_b xf2_b 0 v={vdd}-v(xf2)
bxfp1_b xfp1_b 0 v={vdd}-v(xfp1)
bxfn1_b xfn1_b 0 v={vdd}-v(xfn1)
bxfp2_b xfp2_b 0 v={vdd}-v(xfp2)
bxfn2_b xfn2_b 0 v={vdd}-v(xfn2)
bchop_d_b chop_d_b 0 v={vdd}-v(chop_d)
bchop_x_b chop_x_b 0 v={vdd}-v(chop_x)
brst_b rst_b 0 v={vdd}-v(rst)
vcm_ph1 cm_ph1 0 pwl(0 {vdd} 570n {vdd} 571n 0 818n 0 819n {vdd} 858n {vdd} 859n 0 1000n 0 1818n 0
+ 1819n {vdd} 1858n {vdd} 1859n 0 2000n 0) r=1000n
vcm_ph2 cm_ph2 0 pwl(0 0 573n 0 574n {vdd} 815n {vdd} 816n 0 861n 0 862n {vdd} 1000n {vdd} 1815n {vdd}
+ 1816n 0 1861n 0 1862n {vdd} 2000n {vdd}) r=1000n
vpd pd 0 0

xdut vdd 0 in1 in2 vcm_in1 vcm_in2 vcm_out ib pd y1p y1n tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1
+ tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2
+ tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d chop_d_b chop_x chop_x_b rst
+ rst_b cm_ph1 cm_ph2 integrator1

* integrator2 sampling load
xload2_bp y1p s2_bp vdd 0 vdd 0 tgate_small
xload2_bn y1n s2_bn vdd 0 vdd 0 tgate_small
xload2_tp s2_tp vcm_out vdd 0 vdd 0 tgate_small
xload2_tn s2_tn vcm_out vdd 0 vdd 0 tgate_small
xc2_p1 s2_tp s2_bp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2_p2 s2_tp s2_bp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2_n1 s2_tn s2_bn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xc2_n2 s2_tn s2_bn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
cbp2_p s2_bp 0 30f
cbp2_n s2_bn 0 30f

* quantizer summing load
xloadq_p y1p sq_p vdd 0 vdd 0 tgate_small
xloadq_n y1n sq_n vdd 0 vdd 0 tgate_small
xcq_p vcm_out sq_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcq_n vcm_out sq_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cbpq_p sq_p 0 8f
cbpq_n sq_n 0 8f

* tighten reltol for the charge bookkeeping
* At the default of 1e-3 one fast-corner sample's chopped shift read 2.3e-4 to 8.2e-4 of
* TM as the step cap went from 2 to 0.2 ns; at 1e-4 it read 3.7e-4 and 3.9e-4 at 2 and 0.5 ns.
.options reltol=1e-4

.control
set num_threads=1
save y1p y1n xdut.sum_a xdut.sum_b
tran 0.5n 6830n 0 2n
let summing = v(xdut.sum_a) - v(xdut.sum_b)
let plates = v(y1p) - v(y1n) - summing
let sentinel = -1e30
let missing = 0

* read the summing-node offset at the end of each transfer
* A pair whose top plates leave vcm_in for summing nodes Vs apart moves the same charge
* as a sample of 2X = Vs, and four pairs transfer per cycle against 2(X1 + X2) = 0.8 V of
* feedback, so mean(d) moves by 4 Vs / 0.8 V = 5 Vs.
let k = 0
while k < 7
  let summing_ch1 = sentinel
  let summing_ch2 = sentinel
  let plates_end = sentinel
  let at_ch1 = k*1e-6 + 668e-9
  let at_ch2 = k*1e-6 + 798e-9
  let at_end = k*1e-6 + 812e-9
  meas tran summing_ch1 find summing at=$&at_ch1 > /dev/null
  meas tran summing_ch2 find summing at=$&at_ch2 > /dev/null
  meas tran plates_end find plates at=$&at_end > /dev/null
  let missing = missing + (summing_ch1 lt -1e29) + (summing_ch2 lt -1e29) + (plates_end lt -1e29)
  let summing_$&k = (summing_ch1 + summing_ch2)/2
  let plates_$&k = plates_end
  let k = k + 1
end

* compare the direct cycles (1 and 2) with the chopped ones (3 to 6)
* offset_mv is sum_a - sum_b with the chopper direct, the sign that raises TM, and the
* tm_offset figures convert the summing-node offsets by 5 per volt. The tm_shift figures
* take the charge that reached the integration caps instead, so they also hold the
* chopper's and the switches' injection and the caps' mismatch against the summing-node
* common mode. A cycle at full scale (|d| = 1, X1 + X2 = 0.4 V) moves y1 by 0.32 V.
* y1 itself steps by the summing-node offset at each toggle, so y1 less that difference
* is compared.
let offset = 1e3*(summing_1 + summing_2)/2
let offset_direct_state = 1e3*(summing_4 + summing_6)/2
let offset_crossed_state = 1e3*(summing_3 + summing_5)/2
let tm_offset_direct = 5*(summing_1 + summing_2)/2
let tm_offset_chopped = 5*(summing_3 + summing_4 + summing_5 + summing_6)/4
let tm_shift_direct = (plates_2 - plates_0)/2/0.32
let tm_shift_chopped = (plates_6 - plates_2)/4/0.32

* print the figures
if missing = 0
  echo "offset_mv = $&offset"
  echo "offset_direct_state_mv = $&offset_direct_state"
  echo "offset_crossed_state_mv = $&offset_crossed_state"
  echo "tm_offset_direct = $&tm_offset_direct"
  echo "tm_offset_chopped = $&tm_offset_chopped"
  echo "tm_shift_direct = $&tm_shift_direct"
  echo "tm_shift_chopped = $&tm_shift_chopped"
else
  echo "measurements missing: $&missing"
end
.endc
.end
