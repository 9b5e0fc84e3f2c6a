* Second integrator loop and both common-mode loops (ideal ib sinks and vdd/2 references)

.include $ROOT/design/integrator1.spice
.include $ROOT/design/integrator2.spice

* supply, bias and references
vdd vdd 0 {vdd}
iib1 ib1 0 10u
iib2 ib2 0 4u
vcm_in1 vcm_in1 0 {vdd/2}
vcm_in2 vcm_in2 0 {vdd/2}
vcm_out vcm_out 0 {vdd/2}

* resonator inputs through their source resistance
vin1 src1 0 {vdd/2}
vin2 src2 0 {vdd/2}
rin1 src1 in1 1k
rin2 src2 in2 1k

* control levels, altered for each case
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
vtt_pk2 tt_pk2 0 {vdd}
vtb_pk2 tb_pk2 0 {vdd}
vtt_tr2 tt_tr2 0 {vdd}
vtb_tr2 tb_tr2 0 {vdd}
vchop_d chop_d 0 {vdd}
vchop_x chop_x 0 0
vtt_s2 tt_s2 0 {vdd}
vtb_s2 tb_s2 0 {vdd}
vxf_s2 xf_s2 0 0

* complement lines
brst_b rst_b 0 v={vdd}-v(rst)
btt_pk1_b tt_pk1_b 0 v={vdd}-v(tt_pk1)
btb_pk1_b tb_pk1_b 0 v={vdd}-v(tb_pk1)
btt_tr1_b tt_tr1_b 0 v={vdd}-v(tt_tr1)
btb_tr1_b tb_tr1_b 0 v={vdd}-v(tb_tr1)
bxf1_b xf1_b 0 v={vdd}-v(xf1)
bxfp1_b xfp1_b 0 v={vdd}-v(xfp1)
btt_pk2_b tt_pk2_b 0 v={vdd}-v(tt_pk2)
btb_pk2_b tb_pk2_b 0 v={vdd}-v(tb_pk2)
btt_tr2_b tt_tr2_b 0 v={vdd}-v(tt_tr2)
btb_tr2_b tb_tr2_b 0 v={vdd}-v(tb_tr2)
bchop_d_b chop_d_b 0 v={vdd}-v(chop_d)
bchop_x_b chop_x_b 0 v={vdd}-v(chop_x)
btt_s2_b tt_s2_b 0 v={vdd}-v(tt_s2)
btb_s2_b tb_s2_b 0 v={vdd}-v(tb_s2)
bxf_s2_b xf_s2_b 0 v={vdd}-v(xf_s2)

* first integrator with a probe in its CMFB loop
xota1 vdd 0 ota1_inp ota1_inn ota1_outp ota1_outn vcm_out ib1 pd rst cm_ph1 cm_ph2 cm1_sense cm1_gate ota_wired
xnetwork1 vdd 0 in1 in2 vcm_in1 vcm_in2 y1p y1n sum1_a sum1_b ota1_inp ota1_inn ota1_outp ota1_outn
+ tt_pk1 tt_pk1_b tb_pk1 tb_pk1_b tt_tr1 tt_tr1_b tb_tr1 tb_tr1_b xf1 xf1_b xfp1 xfp1_b 0 vdd tt_pk2
+ tt_pk2_b tb_pk2 tb_pk2_b tt_tr2 tt_tr2_b tb_tr2 tb_tr2_b 0 vdd 0 vdd 0 vdd chop_d chop_d_b chop_x
+ chop_x_b rst rst_b int1_network
vprobe_cm1 cm1_sense cm1_gate dc 0 ac 0
iprobe_cm1 0 cm1_gate dc 0 ac 0

* second integrator with probes at its OTA outputs and in its CMFB loop
xota2 vdd 0 sum2_b sum2_a drive2_p drive2_n vcm_out ib2 pd rst cm_ph1 cm_ph2 cm2_sense cm2_gate ota_wired
xnetwork2 vdd 0 y1p y1n vcm_out y2p y2n sum2_a sum2_b tt_s2 tt_s2_b tb_s2 tb_s2_b xf_s2 xf_s2_b rst
+ rst_b int2_network
vprobe2_p drive2_p y2p dc 0 ac 0
vprobe2_n drive2_n y2n dc 0 ac 0
iprobe2_p 0 y2p dc 0 ac 0
iprobe2_n 0 y2n dc 0 ac 0
vprobe_cm2 cm2_sense cm2_gate dc 0 ac 0
iprobe_cm2 0 cm2_gate dc 0 ac 0

* DC paths
* The summing nodes and the CMFB nodes hold only charge. Inductors of 1 TH give them the DC
* level that the switched loops settle to, and are open from 10 Hz up. The CMFB servos stand
* for the cm_ph1 refresh, which holds each output common mode at vcm_out.
ldc1_p y1p sum1_a 1e12
ldc1_n y1n sum1_b 1e12
ldc2_p y2p sum2_a 1e12
ldc2_n y2n sum2_b 1e12
bservo1 servo1 0 v = 0.3 + 0.6*(1 + tanh(100*((v(ota1_outp) + v(ota1_outn))/2 - v(vcm_out))))/2
lservo1 servo1 cm1_gate 1e12
bservo2 servo2 0 v = 0.3 + 0.6*(1 + tanh(100*((v(drive2_p) + v(drive2_n))/2 - v(vcm_out))))/2
lservo2 servo2 cm2_gate 1e12

* quantizer summing loads
xloadq1_p y1p sq1_p vdd 0 vdd 0 tgate_small
xloadq1_n y1n sq1_n vdd 0 vdd 0 tgate_small
xcq1_p vcm_out sq1_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcq1_n vcm_out sq1_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cbpq1_p sq1_p 0 8f
cbpq1_n sq1_n 0 8f
xloadq2_p y2p sq2_p vdd 0 vdd 0 tgate_small
xloadq2_n y2n sq2_n vdd 0 vdd 0 tgate_small
xcq2_p vcm_out sq2_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcq2_n vcm_out sq2_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
cbpq2_p sq2_p 0 8f
cbpq2_n sq2_n 0 8f

.control
set num_threads=1
save drive2_p drive2_n y2p y2n vprobe2_p#branch vprobe2_n#branch
save cm1_sense cm1_gate vprobe_cm1#branch cm2_sense cm2_gate vprobe_cm2#branch
let high = @vdd[dc]
set high = "$&high"
set int2_worst = 1000
set cm1_worst = 1000
set cm2_worst = 1000

* cases: 1 and 2 second integrator tracking and transferring; 3 to 5 first integrator CMFB
* in hold, channel 1 transfer and cm_ph1; 6 to 8 second integrator CMFB likewise
foreach case 1 2 3 4 5 6 7 8
  alter vtt_pk1 dc = $high
  alter vtb_pk1 dc = $high
  alter vtt_tr1 dc = $high
  alter vtb_tr1 dc = $high
  alter vxf1 dc = 0
  alter vxfp1 dc = 0
  alter vtt_s2 dc = $high
  alter vtb_s2 dc = $high
  alter vxf_s2 dc = 0
  alter vph1 dc = 0
  alter vph2 dc = $high
  if $case = 4
    alter vtt_pk1 dc = 0
    alter vtb_pk1 dc = 0
    alter vtt_tr1 dc = 0
    alter vtb_tr1 dc = 0
    alter vxf1 dc = $high
    alter vxfp1 dc = $high
  end
  if $case = 2 | $case = 7
    alter vtt_s2 dc = 0
    alter vtb_s2 dc = 0
    alter vxf_s2 dc = $high
  end
  if $case = 5 | $case = 8
    alter vph1 dc = $high
    alter vph2 dc = 0
  end

  * voltage injection
  alter @vprobe2_p[acmag] = 0
  alter @vprobe2_n[acmag] = 0
  alter @vprobe_cm1[acmag] = 0
  alter @vprobe_cm2[acmag] = 0
  alter @iprobe2_p[acmag] = 0
  alter @iprobe2_n[acmag] = 0
  alter @iprobe_cm1[acmag] = 0
  alter @iprobe_cm2[acmag] = 0
  if $case < 3
    alter @vprobe2_p[acmag] = 0.5
    alter @vprobe2_n[acmag] = 0.5
    alter @vprobe2_n[acphase] = 180
  end
  if $case > 2 & $case < 6
    alter @vprobe_cm1[acmag] = 1
  end
  if $case > 5
    alter @vprobe_cm2[acmag] = 1
  end
  ac dec 20 10 2g
  if $case < 3
    let tv = -(v(drive2_p) - v(drive2_n))/(v(y2p) - v(y2n))
  end
  if $case > 2 & $case < 6
    let tv = -v(cm1_sense)/v(cm1_gate)
  end
  if $case > 5
    let tv = -v(cm2_sense)/v(cm2_gate)
  end
  set voltage_plot = $curplot

  * current injection
  alter @vprobe2_p[acmag] = 0
  alter @vprobe2_n[acmag] = 0
  alter @vprobe_cm1[acmag] = 0
  alter @vprobe_cm2[acmag] = 0
  if $case < 3
    alter @iprobe2_p[acmag] = 1
    alter @iprobe2_n[acmag] = 1
    alter @iprobe2_n[acphase] = 180
  end
  if $case > 2 & $case < 6
    alter @iprobe_cm1[acmag] = 1
  end
  if $case > 5
    alter @iprobe_cm2[acmag] = 1
  end
  ac dec 20 10 2g
  if $case < 3
    let iy = i(vprobe2_p) - i(vprobe2_n)
    let ti = -iy/(iy + 2)
  end
  if $case > 2 & $case < 6
    let iy = i(vprobe_cm1)
    let ti = -iy/(iy + 1)
  end
  if $case > 5
    let iy = i(vprobe_cm2)
    let ti = -iy/(iy + 1)
  end

  * loop gain from both injections
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_case find loop_db at=10 > /dev/null
  meas ac ugb_case when loop_db=0 > /dev/null
  meas ac phase_case find loop_phase when loop_db=0 > /dev/null
  let pm_case = 180 + phase_case
  let ugb_mhz_case = ugb_case/1e6
  echo "case $case: loop gain $&gain_case dB, crossover $&ugb_mhz_case MHz, margin $&pm_case deg"
  if $case < 3
    if pm_case < $int2_worst
      set int2_worst = "$&pm_case"
    end
  end
  if $case > 2 & $case < 6
    if pm_case < $cm1_worst
      set cm1_worst = "$&pm_case"
    end
  end
  if $case > 5
    if pm_case < $cm2_worst
      set cm2_worst = "$&pm_case"
    end
  end
end

echo "int2_pm_deg = $int2_worst"
echo "cm1_pm_deg = $cm1_worst"
echo "cm2_pm_deg = $cm2_worst"
.endc
.end
