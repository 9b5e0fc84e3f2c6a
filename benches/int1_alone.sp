* First integrator alone, settled charge transfer per channel at d = +1 and d = -1

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 10u
vcm_in1 vcm_in1 0 {vdd/2}
vcm_in2 vcm_in2 0 {vdd/2}
vcm_out vcm_out 0 {vdd/2}

* resonator levels through their source resistance: X1 = 0.314 V and X2 = 0.086 V about 0.8 V
vsrc1 src1 0 pwl(0n 1.114 320n 1.114 420n 0.486 900n 0.486 1100n 1.114 1320n 1.114 1420n 0.486 1900n 0.486
+ 2100n 1.114 2320n 1.114 2420n 0.486 2900n 0.486 3100n 1.114 3320n 1.114 3420n 0.486 3900n 0.486
+ 4100n 1.114 4320n 1.114 4420n 0.486 4900n 0.486 5100n 1.114 5320n 1.114 5420n 0.486 5900n 0.486
+ 6100n 1.114)
vsrc2 src2 0 pwl(0n 0.886 320n 0.886 420n 0.714 900n 0.714 1100n 0.886 1320n 0.886 1420n 0.714 1900n 0.714
+ 2100n 0.886 2320n 0.886 2420n 0.714 2900n 0.714 3100n 0.886 3320n 0.886 3420n 0.714 3900n 0.714
+ 4100n 0.886 4320n 0.886 4420n 0.714 4900n 0.714 5100n 0.886 5320n 0.886 5420n 0.714 5900n 0.714
+ 6100n 0.886)
rin1 src1 in1 1k
rin2 src2 in2 1k

* sequence: peaks, troughs, channel 1 transfer, channel 2 transfer, decision
* Each cycle forces d = +1, +1, -1, +1, +1, -1 in turn.
vtt_pk1 tt_pk1 0 pwl(0n {vdd} 300n {vdd} 301n 0 673n 0 674n {vdd} 1300n {vdd} 1301n 0 1673n 0
+ 1674n {vdd} 2300n {vdd} 2301n 0 2673n 0 2674n {vdd} 3300n {vdd} 3301n 0 3673n 0
+ 3674n {vdd} 4300n {vdd} 4301n 0 4673n 0 4674n {vdd} 5300n {vdd} 5301n 0 5673n 0
+ 5674n {vdd})
vtb_pk1 tb_pk1 0 pwl(0n {vdd} 303n {vdd} 304n 0 673n 0 674n {vdd} 1303n {vdd} 1304n 0 1673n 0
+ 1674n {vdd} 2303n {vdd} 2304n 0 2673n 0 2674n {vdd} 3303n {vdd} 3304n 0 3673n 0
+ 3674n {vdd} 4303n {vdd} 4304n 0 4673n 0 4674n {vdd} 5303n {vdd} 5304n 0 5673n 0
+ 5674n {vdd})
vtt_tr1 tt_tr1 0 pwl(0n {vdd} 550n {vdd} 551n 0 673n 0 674n {vdd} 1550n {vdd} 1551n 0 1673n 0
+ 1674n {vdd} 2550n {vdd} 2551n 0 2673n 0 2674n {vdd} 3550n {vdd} 3551n 0 3673n 0
+ 3674n {vdd} 4550n {vdd} 4551n 0 4673n 0 4674n {vdd} 5550n {vdd} 5551n 0 5673n 0
+ 5674n {vdd})
vtb_tr1 tb_tr1 0 pwl(0n {vdd} 553n {vdd} 554n 0 673n 0 674n {vdd} 1553n {vdd} 1554n 0 1673n 0
+ 1674n {vdd} 2553n {vdd} 2554n 0 2673n 0 2674n {vdd} 3553n {vdd} 3554n 0 3673n 0
+ 3674n {vdd} 4553n {vdd} 4554n 0 4673n 0 4674n {vdd} 5553n {vdd} 5554n 0 5673n 0
+ 5674n {vdd})
vxf1 xf1 0 pwl(0n 0 570n 0 571n {vdd} 670n {vdd} 671n 0 1570n 0 1571n {vdd} 1670n {vdd}
+ 1671n 0 2570n 0 2571n {vdd} 2670n {vdd} 2671n 0 3570n 0 3571n {vdd} 3670n {vdd}
+ 3671n 0 4570n 0 4571n {vdd} 4670n {vdd} 4671n 0 5570n 0 5571n {vdd} 5670n {vdd}
+ 5671n 0)
vxfp1 xfp1 0 pwl(0n 0 570n 0 571n {vdd} 670n {vdd} 671n 0 1570n 0 1571n {vdd} 1670n {vdd}
+ 1671n 0 3570n 0 3571n {vdd} 3670n {vdd} 3671n 0 4570n 0 4571n {vdd} 4670n {vdd}
+ 4671n 0)
vxfn1 xfn1 0 pwl(0n 0 2570n 0 2571n {vdd} 2670n {vdd} 2671n 0 5570n 0 5571n {vdd} 5670n {vdd}
+ 5671n 0)
vtt_pk2 tt_pk2 0 pwl(0n {vdd} 310n {vdd} 311n 0 803n 0 804n {vdd} 1310n {vdd} 1311n 0 1803n 0
+ 1804n {vdd} 2310n {vdd} 2311n 0 2803n 0 2804n {vdd} 3310n {vdd} 3311n 0 3803n 0
+ 3804n {vdd} 4310n {vdd} 4311n 0 4803n 0 4804n {vdd} 5310n {vdd} 5311n 0 5803n 0
+ 5804n {vdd})
vtb_pk2 tb_pk2 0 pwl(0n {vdd} 313n {vdd} 314n 0 803n 0 804n {vdd} 1313n {vdd} 1314n 0 1803n 0
+ 1804n {vdd} 2313n {vdd} 2314n 0 2803n 0 2804n {vdd} 3313n {vdd} 3314n 0 3803n 0
+ 3804n {vdd} 4313n {vdd} 4314n 0 4803n 0 4804n {vdd} 5313n {vdd} 5314n 0 5803n 0
+ 5804n {vdd})
vtt_tr2 tt_tr2 0 pwl(0n {vdd} 560n {vdd} 561n 0 803n 0 804n {vdd} 1560n {vdd} 1561n 0 1803n 0
+ 1804n {vdd} 2560n {vdd} 2561n 0 2803n 0 2804n {vdd} 3560n {vdd} 3561n 0 3803n 0
+ 3804n {vdd} 4560n {vdd} 4561n 0 4803n 0 4804n {vdd} 5560n {vdd} 5561n 0 5803n 0
+ 5804n {vdd})
vtb_tr2 tb_tr2 0 pwl(0n {vdd} 563n {vdd} 564n 0 803n 0 804n {vdd} 1563n {vdd} 1564n 0 1803n 0
+ 1804n {vdd} 2563n {vdd} 2564n 0 2803n 0 2804n {vdd} 3563n {vdd} 3564n 0 3803n 0
+ 3804n {vdd} 4563n {vdd} 4564n 0 4803n 0 4804n {vdd} 5563n {vdd} 5564n 0 5803n 0
+ 5804n {vdd})
vxf2 xf2 0 pwl(0n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 1700n 0 1701n {vdd} 1800n {vdd}
+ 1801n 0 2700n 0 2701n {vdd} 2800n {vdd} 2801n 0 3700n 0 3701n {vdd} 3800n {vdd}
+ 3801n 0 4700n 0 4701n {vdd} 4800n {vdd} 4801n 0 5700n 0 5701n {vdd} 5800n {vdd}
+ 5801n 0)
vxfp2 xfp2 0 pwl(0n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 1700n 0 1701n {vdd} 1800n {vdd}
+ 1801n 0 3700n 0 3701n {vdd} 3800n {vdd} 3801n 0 4700n 0 4701n {vdd} 4800n {vdd}
+ 4801n 0)
vxfn2 xfn2 0 pwl(0n 0 2700n 0 2701n {vdd} 2800n {vdd} 2801n 0 5700n 0 5701n {vdd} 5800n {vdd}
+ 5801n 0)
vchop_d chop_d 0 pwl(0n {vdd} 815n {vdd} 816n 0 1818n 0 1819n {vdd} 2815n {vdd} 2816n 0 3818n 0
+ 3819n {vdd} 4815n {vdd} 4816n 0 5818n 0 5819n {vdd})
vchop_x chop_x 0 pwl(0n 0 818n 0 819n {vdd} 1815n {vdd} 1816n 0 2818n 0 2819n {vdd} 3815n {vdd}
+ 3816n 0 4818n 0 4819n {vdd} 5815n {vdd} 5816n 0)
vrst rst 0 pwl(0n {vdd} 570n {vdd} 571n 0)

* complement lines
btt_pk1_b tt_pk1_b 0 v={vdd}-v(tt_pk1)
btb_pk1_b tb_pk1_b 0 v={vdd}-v(tb_pk1)
btt_tr1_b tt_tr1_b 0 v={vdd}-v(tt_tr1)
btb_tr1_b tb_tr1_b 0 v={vdd}-v(tb_tr1)
bxf1_b xf1_b 0 v={vdd}-v(xf1)
bxfp1_b xfp1_b 0 v={vdd}-v(xfp1)
bxfn1_b xfn1_b 0 v={vdd}-v(xfn1)
btt_pk2_b tt_pk2_b 0 v={vdd}-v(tt_pk2)
btb_pk2_b tb_pk2_b 0 v={vdd}-v(tb_pk2)
btt_tr2_b tt_tr2_b 0 v={vdd}-v(tt_tr2)
btb_tr2_b tb_tr2_b 0 v={vdd}-v(tb_tr2)
bxf2_b xf2_b 0 v={vdd}-v(xf2)
bxfp2_b xfp2_b 0 v={vdd}-v(xfp2)
bxfn2_b xfn2_b 0 v={vdd}-v(xfn2)
bchop_d_b chop_d_b 0 v={vdd}-v(chop_d)
bchop_x_b chop_x_b 0 v={vdd}-v(chop_x)
brst_b rst_b 0 v={vdd}-v(rst)
vcm_ph1 cm_ph1 0 pwl(0n {vdd} 570n {vdd} 571n 0 818n 0 819n {vdd} 858n {vdd} 859n 0 1818n 0
+ 1819n {vdd} 1858n {vdd} 1859n 0 2818n 0 2819n {vdd} 2858n {vdd} 2859n 0 3818n 0
+ 3819n {vdd} 3858n {vdd} 3859n 0 4818n 0 4819n {vdd} 4858n {vdd} 4859n 0 5818n 0
+ 5819n {vdd} 5858n {vdd} 5859n 0)
vcm_ph2 cm_ph2 0 pwl(0n 0 573n 0 574n {vdd} 815n {vdd} 816n 0 861n 0 862n {vdd} 1815n {vdd}
+ 1816n 0 1861n 0 1862n {vdd} 2815n {vdd} 2816n 0 2861n 0 2862n {vdd} 3815n {vdd}
+ 3816n 0 3861n 0 3862n {vdd} 4815n {vdd} 4816n 0 4861n 0 4862n {vdd} 5815n {vdd}
+ 5816n 0 5861n 0 5862n {vdd})
vpd pd 0 0

xdut vdd 0 in1 in2 vcm_in1 vcm_in2 vcm_out ib pd y1p y1n tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1
+ tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2
+ tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d chop_d_b chop_x chop_x_b rst
+ rst_b cm_ph1 cm_ph2 integrator1

* next-stage load: integrator2's 1 pF sampling pair and the quantizer's 0.25 pF summing caps
cload_p y1p 0 1.25p
cload_n y1n 0 1.25p

.control
set num_threads=1
save y1p y1n
tran 0.5n 2900n
let y1 = v(y1p) - v(y1n)

* channel 2 at d = +1 (cycle 0 and 1), channel 1 at d = -1 (cycle 2), 0.4 x 2X (1 -/+ d)
meas tran c0_before find y1 at=695n
meas tran c0_after find y1 at=812n
meas tran c1_before find y1 at=1695n
meas tran c1_after find y1 at=1812n
meas tran c2_before find y1 at=2569n
meas tran c2_after find y1 at=2695n
let err0 = 100*abs((c0_after - c0_before) - (-0.1376))/0.1376
let err1 = 100*abs((c1_after - c1_before) - (-0.1376))/0.1376
let err2 = 100*abs((c2_after - c2_before) - 0.5024)/0.5024
let err_max = max(vecmax(err0), max(vecmax(err1), vecmax(err2)))
echo "step_pct_ch2_pos = $&err1"
echo "step_pct_ch1_neg = $&err2"
echo "err_pct_max = $&err_max"
.endc
.end
