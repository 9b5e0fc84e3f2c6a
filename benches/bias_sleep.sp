* Bias power-down current

vsup vdd_block 0 {vdd}
vload vload 0 {vdd}
vpd pd_source 0 pulse(0 {vdd} 5u 10n 10n 1 2)
rpd pd_source pd 1k
xdut vdd_block 0 pd vcm_in1 vcm_in2 vcm_out vref1 vref2 ib_ota1 ib_ota2 ib_det1 ib_det2 ib_seq ready bias

* sink loads, diode pfets as in the consumers
xlota1 ld_ota1 ld_ota1 vload vload sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlota2 ld_ota2 ld_ota2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldet1 ld_det1 ld_det1 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xldet2 ld_det2 ld_det2 vload vload sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlseq ld_seq ld_seq vload vload sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmota1 ld_ota1 ib_ota1 0
vmota2 ld_ota2 ib_ota2 0
vmdet1 ld_det1 ib_det1 0
vmdet2 ld_det2 ib_det2 0
vmseq ld_seq ib_seq 0

* reference loads, sampling and comparator inputs
xsin1 vcm_in1 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xsin2 vcm_in2 0 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
xsout vcm_out 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsref1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xsref2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.option method=gear

.control
set num_threads=1
save vcm_in1 vcm_in2 vcm_out vref1 vref2 ready i(vsup) i(vmota1) i(vmota2) i(vmdet1) i(vmdet2) i(vmseq)
tran 10n 25u 0 20n

* active for 5 us, then powered down; read the last 5 us
let asleep = time gt 20u
let count = length(time)*mean(asleep)
let block = -mean(i(vsup)*asleep)*length(time)/count
let sinks = i(vmota1) + i(vmota2) + i(vmdet1) + i(vmdet2) + i(vmseq)
let sink = mean(sinks*asleep)*length(time)/count
let active_block = -i(vsup)[floor(length(time)*mean(time lt 4.9u) + 0.5)]

let supply_ua = (block + sink)*1e6
let block_ua = block*1e6
let sink_ua = sink*1e6
let active_ua = active_block*1e6
let vcm_sleep_mv = vecmax(abs(vcm_in1*asleep) + abs(vcm_in2*asleep) + abs(vcm_out*asleep) + abs(vref1*asleep) + abs(vref2*asleep))*1e3
let ready_sleep_v = vecmax(ready*asleep)
print supply_ua block_ua sink_ua active_ua vcm_sleep_mv ready_sleep_v
.endc
.end
