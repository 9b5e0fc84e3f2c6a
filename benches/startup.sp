* Bias start-up from a supply ramp and from a pd release

* case a: supply ramp with pd low
vsupa a_vdd 0 pwl(0 0 2u {vdd})
vloada a_vload 0 pwl(0 0 2u {vdd})
vpda a_pd 0 0
xa a_vdd 0 a_pd a_vcm_in1 a_vcm_in2 a_vcm_out a_vref1 a_vref2 a_ib_ota1 a_ib_ota2 a_ib_det1 a_ib_det2 a_ib_seq a_ready bias

* case b: steady supply, pd released at 1 us
vsupb b_vdd 0 {vdd}
vloadb b_vload 0 {vdd}
vpdb b_pd_source 0 pulse({vdd} 0 1u 10n 10n 1 2)
rpdb b_pd_source b_pd 1k
xb b_vdd 0 b_pd b_vcm_in1 b_vcm_in2 b_vcm_out b_vref1 b_vref2 b_ib_ota1 b_ib_ota2 b_ib_det1 b_ib_det2 b_ib_seq b_ready bias

* sink loads, diode pfets as in the consumers
xla_ota1 a_ld_ota1 a_ld_ota1 a_vload a_vload sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xla_ota2 a_ld_ota2 a_ld_ota2 a_vload a_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla_det1 a_ld_det1 a_ld_det1 a_vload a_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla_det2 a_ld_det2 a_ld_det2 a_vload a_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xla_seq a_ld_seq a_ld_seq a_vload a_vload sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vma_ota1 a_ld_ota1 a_ib_ota1 0
vma_ota2 a_ld_ota2 a_ib_ota2 0
vma_det1 a_ld_det1 a_ib_det1 0
vma_det2 a_ld_det2 a_ib_det2 0
vma_seq a_ld_seq a_ib_seq 0
xlb_ota1 b_ld_ota1 b_ld_ota1 b_vload b_vload sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlb_ota2 b_ld_ota2 b_ld_ota2 b_vload b_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlb_det1 b_ld_det1 b_ld_det1 b_vload b_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlb_det2 b_ld_det2 b_ld_det2 b_vload b_vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlb_seq b_ld_seq b_ld_seq b_vload b_vload sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmb_ota1 b_ld_ota1 b_ib_ota1 0
vmb_ota2 b_ld_ota2 b_ib_ota2 0
vmb_det1 b_ld_det1 b_ib_det1 0
vmb_det2 b_ld_det2 b_ib_det2 0
vmb_seq b_ld_seq b_ib_seq 0

* sampling capacitor draw on vcm_in, channel 1 at 0.63 V and channel 2 at 0.17 V peak to peak
* The bottom-plate drive stays still until 10 us, so the settling window sees only the load capacitance.
xsa1 a_vcm_in1 a_plate1 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xsa2 a_vcm_in2 a_plate2 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
ra1 a_plate1 a_drive1 1k
ra2 a_plate2 a_drive2 1k
vdra1 a_drive1 0 0.585
vdra2 a_drive2 0 0.815
xsb1 b_vcm_in1 b_plate1 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xsb2 b_vcm_in2 b_plate2 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
rb1 b_plate1 b_drive1 1k
rb2 b_plate2 b_drive2 1k
vdrb1 b_drive1 0 pulse(0.585 1.215 10u 5n 5n 495n 1u)
vdrb2 b_drive2 0 pulse(0.815 0.985 10u 5n 5n 495n 1u)

* vcm_out load, comparator and common-mode feedback inputs
xoa a_vcm_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xob b_vcm_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* detector reference loads, the preamplifier gate and the differentiator capacitor
xra1 a_vref1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xra2 a_vref2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrb1 b_vref1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrb2 b_vref2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Gear integration, because the trapezoidal rule rings on the sink currents point to point.
.option method=gear

.control
set num_threads=1
save a_vcm_in1 a_vcm_in2 a_vcm_out a_vref1 a_vref2 a_ready
save b_vcm_in1 b_vcm_in2 b_vcm_out b_vref1 b_vref2 b_ready
save i(vma_ota1) i(vma_ota2) i(vma_det1) i(vma_det2) i(vma_seq)
save i(vmb_ota1) i(vmb_ota2) i(vmb_det1) i(vmb_det2) i(vmb_seq) i(vsupb)
tran 5n 16u 0 10n

* final values are taken at the first point after 9.9 us, before the sampling draw starts
let window = time lt 9.9u
let last = floor(length(time)*mean(window) + 0.5)

* settling, case a from the end of the ramp, case b from the pd edge
let settle = vector(2)
let start = vector(2)
let start[0] = 2u
let start[1] = 1u
let index = 0
foreach case a b
  let latest = 0
  foreach sig vcm_in1 vcm_in2 vcm_out vref1 vref2
    let final = v({$case}_{$sig})[last]
    let outside = (abs(v({$case}_{$sig}) - final) gt 0.01*abs(final)) * window
    let latest = max(latest, vecmax(outside*time))
  end
  foreach sig ota1 ota2 det1 det2 seq
    let final = i(vm{$case}_{$sig})[last]
    let outside = (abs(i(vm{$case}_{$sig}) - final) gt 0.01*abs(final)) * window
    let latest = max(latest, vecmax(outside*time))
  end
  let settle[index] = max(latest - start[index], 0)
  let index = index + 1
end

* ready edges, a ready that never rises reads as about 1 s
let ready_a_at = vecmin(time + (v(a_ready) le 0.8))
let ready_b_at = vecmin(time + (v(b_ready) le 0.8))
let ramp = time lt 2u
let ready_ramp_max_v = vecmax(v(a_ready)*ramp)

* ripple under the sampling draw
let draw = time gt 13u
let in1_max = vecmax(v(b_vcm_in1)*draw)
let in1_min = vecmin(v(b_vcm_in1) + 10*(1 - draw))
let in2_max = vecmax(v(b_vcm_in2)*draw)
let in2_min = vecmin(v(b_vcm_in2) + 10*(1 - draw))

* figures
let settle_a_us = settle[0]*1e6
let settle_b_us = settle[1]*1e6
let settle_us = max(settle_a_us, settle_b_us)
let ready_a_us = (ready_a_at - 2u)*1e6
let ready_b_us = (ready_b_at - 1u)*1e6
let ready_us = max(ready_a_us, ready_b_us)
let supply_ua = -i(vsupb)[last]*1e6
let ib_ota1_ua = i(vmb_ota1)[last]*1e6
let ib_ota2_ua = i(vmb_ota2)[last]*1e6
let ib_det1_ua = i(vmb_det1)[last]*1e6
let ib_det2_ua = i(vmb_det2)[last]*1e6
let ib_seq_ua = i(vmb_seq)[last]*1e6
let vcm_in1_v = v(b_vcm_in1)[last]
let vcm_in2_v = v(b_vcm_in2)[last]
let vcm_out_v = v(b_vcm_out)[last]
let vref1_v = v(b_vref1)[last]
let vref2_v = v(b_vref2)[last]
let vcm_in1_ripple_mv = (in1_max - in1_min)*1e3
let vcm_in2_ripple_mv = (in2_max - in2_min)*1e3

* a bias that has not started has settled at zero, so it is reported as unsettled through the run
let started = 1
foreach case a b
  let started = started * (i(vm{$case}_ota1)[last] gt 5u) * (i(vm{$case}_ota2)[last] gt 2u)
  let started = started * (i(vm{$case}_det1)[last] gt 2u) * (i(vm{$case}_det2)[last] gt 2u)
  let started = started * (i(vm{$case}_seq)[last] gt 1u)
end
if started
  print settle_us
else
  echo "the bias did not start: a sink carries under half its current"
  let settle_us = 15
  print settle_us
end
print settle_a_us settle_b_us ready_us ready_a_us ready_b_us ready_ramp_max_v supply_ua
print ib_ota1_ua ib_ota2_ua ib_det1_ua ib_det2_ua ib_seq_ua
print vcm_in1_v vcm_in2_v vcm_out_v vref1_v vref2_v vcm_in1_ripple_mv vcm_in2_ripple_mv
.endc
.end
