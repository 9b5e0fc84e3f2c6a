* StrongARM offset by binary search

.include $ROOT/design/quantizer.spice

.param vin=0
.param vcm={vdd/2}

* supply and input levels
vdd vdd 0 {vdd}
vinp srcp 0 {vcm + vin/2}
vinn srcn 0 {vcm - vin/2}

* top-plate switches and summing caps of the quantizer, bottom plates grounded
* The inputs float on their caps while the latch fires, so kickback and switch injection
* are part of the measured offset, as they are in the loop.
xstp sp srcp ttop ttop_b vdd 0 tgate_small
xstn sn srcn ttop ttop_b vdd 0 tgate_small
xc1p sp 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc2p sp 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc1n sn 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc2n sn 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
cwsp sp 0 3f
cwsn sn 0 3f

* switch opens at 5 ns through the quantizer's line driver, clock fires at 8 ns
vdec dec 0 pwl(0 0 5n 0 5.2n {vdd})
xtop dec ttop ttop_b vdd 0 topline
vclk clk 0 pwl(0 0 8n 0 8.2n {vdd})

* comparator with its output latch and strobe delay, which load its outputs
xdecide sp sn clk 0 op on bit strobe vdd 0 decision

.control
set num_threads=1
save op on

* bisect the input that splits the decisions
* on falls when sp is above sn plus the offset, so the threshold lies below that input.
* Near the threshold most decisions at the slow corner were still split by less than
* 0.3 V 52 ns after the clock, so the outputs are read 142 ns after it. A split still
* under 0.3 V there is counted in undecided.
let low = -0.08
let high = 0.08
let undecided = 0
let step = 0
while step < 13
  let middle = (low + high)/2
  alterparam vin = $&middle
  reset
  tran 20p 150n 0 20p
  let split = op[length(op) - 1] - on[length(on) - 1]
  if abs(split) < 0.3
    let undecided = undecided + 1
  end
  if split > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* print the figures, none when the threshold lies outside the searched range
let offset = 1e3*(low + high)/2
let resolution = 1e3*(high - low)
if abs(offset) < 79.9
  echo "offset_mv = $&offset"
  echo "resolution_mv = $&resolution"
  echo "undecided = $&undecided"
else
  echo "offset beyond 80 mV"
end
.endc
.end
