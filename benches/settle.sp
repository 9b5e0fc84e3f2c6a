* First integrator kick response over its switch states (ideal ib sink and vdd/2 references)

.include $ROOT/design/integrator1.spice

* supply, bias and references
vdd vdd 0 {vdd}
iib ib 0 10u
vcm_in1 vcm_in1 0 {vdd/2}
vcm_in2 vcm_in2 0 {vdd/2}
vcm_out vcm_out 0 {vdd/2}

* resonator inputs through their source resistance
vin1 src1 0 {vdd/2}
vin2 src2 0 {vdd/2}
rin1 src1 in1 1k
rin2 src2 in2 1k

* reset, released at 20 ns
vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* control levels, altered for each state
vpd pd 0 0
vph1 cm_ph1 0 0
vph2 cm_ph2 0 {vdd}
vtt_pk1 tt_pk1 0 {vdd}
vtb_pk1 tb_pk1 0 {vdd}
vtt_tr1 tt_tr1 0 {vdd}
vtb_tr1 tb_tr1 0 {vdd}
vxf1 xf1 0 0
vxfp1 xfp1 0 0
vxfn1 xfn1 0 0
vtt_pk2 tt_pk2 0 {vdd}
vtb_pk2 tb_pk2 0 {vdd}
vtt_tr2 tt_tr2 0 {vdd}
vtb_tr2 tb_tr2 0 {vdd}
vxf2 xf2 0 0
vxfp2 xfp2 0 0
vxfn2 xfn2 0 0
vchop_d chop_d 0 {vdd}
vchop_x chop_x 0 0
vload2 load2 0 {vdd}

* complement lines
brst_b rst_b 0 v={vdd}-v(rst)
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
bload2_b load2_b 0 v={vdd}-v(load2)

xdut vdd 0 in1 in2 vcm_in1 vcm_in2 vcm_out ib pd y1p y1n tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1
+ tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2 tt_pk2_b tb_pk2 tb_pk2_b tt_tr2
+ tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d chop_d_b chop_x chop_x_b rst
+ rst_b cm_ph1 cm_ph2 integrator1

* differential charge kick on y1, 10 fC a side at 60 ns
* The 20 fF is under 2 % of the load on y1, so the kick leaves the loop as it is, and the 50 ps
* edge is short against the loop's response of a few nanoseconds.
vkick_p kick_p 0 pwl(0 0 60n 0 60.05n 0.5)
vkick_n kick_n 0 pwl(0 0 60n 0 60.05n -0.5)
ckick_p kick_p y1p 20f
ckick_n kick_n y1n 20f

* integrator2 sampling load
xload2_bp y1p s2_bp load2 load2_b vdd 0 tgate_small
xload2_bn y1n s2_bn load2 load2_b vdd 0 tgate_small
xload2_tp s2_tp vcm_out load2 load2_b vdd 0 tgate_small
xload2_tn s2_tn vcm_out load2 load2_b vdd 0 tgate_small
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save y1p y1n
let high = @vdd[dc]
set high = "$&high"

* states: 1 hold with integrator2 sampling, 2 and 3 hold without it (direct, crossed),
* 4 and 5 channel 1 transfer with xfp, 6 and 7 channel 2 transfer with xfn
foreach state 1 2 3 4 5 6 7
  alter vtt_pk1 dc = $high
  alter vtb_pk1 dc = $high
  alter vtt_tr1 dc = $high
  alter vtb_tr1 dc = $high
  alter vtt_pk2 dc = $high
  alter vtb_pk2 dc = $high
  alter vtt_tr2 dc = $high
  alter vtb_tr2 dc = $high
  alter vxf1 dc = 0
  alter vxfp1 dc = 0
  alter vxf2 dc = 0
  alter vxfn2 dc = 0
  alter vchop_d dc = $high
  alter vchop_x dc = 0
  alter vload2 dc = 0
  if $state = 1
    alter vload2 dc = $high
  end
  if $state = 3 | $state = 5 | $state = 7
    alter vchop_d dc = 0
    alter vchop_x dc = $high
  end
  if $state = 4 | $state = 5
    alter vtt_pk1 dc = 0
    alter vtb_pk1 dc = 0
    alter vtt_tr1 dc = 0
    alter vtb_tr1 dc = 0
    alter vxf1 dc = $high
    alter vxfp1 dc = $high
  end
  if $state = 6 | $state = 7
    alter vtt_pk2 dc = 0
    alter vtb_pk2 dc = 0
    alter vtt_tr2 dc = 0
    alter vtb_tr2 dc = 0
    alter vxf2 dc = $high
    alter vxfn2 dc = $high
  end

  * record the kick response
  * The fit reads 1 to 17 ns after the kick and the 2 ns before it.
  tran 25p 78n 0 25p
  let y1 = v(y1p) - v(y1n)
  set name = kick_{$state}.txt
  wrdata $name y1
end
.endc
.end
