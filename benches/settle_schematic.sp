* First integrator schematic loop gain over its switch states (ideal ib sink and vdd/2 references)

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

* control levels, altered for each state
vpd pd 0 0
vrst rst 0 0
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

* OTA and its network, joined through the loop probe at the OTA outputs
xota vdd 0 ota_inp ota_inn drive_p drive_n vcm_out ib pd rst cm_ph1 cm_ph2 cmfb cmfb ota_wired
xnetwork vdd 0 in1 in2 vcm_in1 vcm_in2 y1p y1n sum_a sum_b ota_inp ota_inn load_p load_n tt_pk1
+ tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b xfn1 xfn1_b tt_pk2
+ tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b xf2 xf2_b xfp2 xfp2_b xfn2 xfn2_b chop_d
+ chop_d_b chop_x chop_x_b rst rst_b int1_network

* loop probe, one voltage and one current injection per side
vprobe_p drive_p load_p dc 0 ac 0
vprobe_n drive_n load_n dc 0 ac 0
iprobe_p 0 load_p dc 0 ac 0
iprobe_n 0 load_n dc 0 ac 0

* DC paths
* The summing nodes and the CMFB node hold only charge. Inductors of 1 TH give them the DC
* level that the switched loops settle to, and are open from 10 Hz up. The CMFB servo stands
* for the cm_ph1 refresh, which holds the output common mode at vcm_out.
ldc_p y1p sum_a 1e12
ldc_n y1n sum_b 1e12
bservo servo 0 v = 0.3 + 0.6*(1 + tanh(100*((v(drive_p) + v(drive_n))/2 - v(vcm_out))))/2
lservo servo cmfb 1e12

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
save drive_p drive_n load_p load_n vprobe_p#branch vprobe_n#branch
let high = @vdd[dc]
set high = "$&high"
set pm_worst = 1000
set gain_worst = 0
set ugb_worst = 0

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

  * voltage injection
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  alter @vprobe_p[acmag] = 0.5
  alter @vprobe_n[acmag] = 0.5
  alter @vprobe_n[acphase] = 180
  ac dec 20 10 2g
  let tv = -(v(drive_p) - v(drive_n))/(v(load_p) - v(load_n))
  set voltage_plot = $curplot

  * current injection
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  alter @iprobe_n[acphase] = 180
  ac dec 20 10 2g
  let iy = i(vprobe_p) - i(vprobe_n)
  let ti = -iy/(iy + 2)

  * loop gain from both injections
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_state find loop_db at=10 > /dev/null
  meas ac ugb_state when loop_db=0 > /dev/null
  meas ac phase_state find loop_phase when loop_db=0 > /dev/null
  let pm_state = 180 + phase_state
  let ugb_mhz_state = ugb_state/1e6
  echo "state $state: loop gain $&gain_state dB, crossover $&ugb_mhz_state MHz, margin $&pm_state deg"
  if pm_state < $pm_worst
    set pm_worst = "$&pm_state"
    set gain_worst = "$&gain_state"
    set ugb_worst = "$&ugb_mhz_state"
  end
end

echo "phase_margin_schematic_deg = $pm_worst"
echo "gain_db = $gain_worst"
echo "ugb_mhz = $ugb_worst"
.endc
.end
