* Two peak detectors on one signal

* Ideal vdd/2 references and ideal 4 uA sinks on ib stand in for the bias block.

.param freq=100e3
.param amplitude=0.4
.param level=0.9
.param ibias=4u

* supplies, one for each detector and one for the loads
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}
vref1 vref1 0 {vdd/2}
vref2 vref2 0 {vdd/2}
vpd pd 0 0

* one source, a source resistance and a sampling load for each detector
vsrc src 0 sin({level} {amplitude} {freq})
rsrc1 src in1 1k
rsrc2 src in2 1k
xsample1 in1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xsample2 in2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* detectors
xdet1 vdd1 0 in1 c1 ib1 vref1 pd peak_detector
iib1 ib1 0 {ibias}
xdet2 vdd2 0 in2 c2 ib2 vref2 pd peak_detector
iib2 ib2 0 {ibias}

* sequencer gate loads, three inverters a channel
xl1n1 l11 c1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1p1 l11 c1 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1n2 l12 c1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1p2 l12 c1 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl1n3 l13 c1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1p3 l13 c1 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2n1 l21 c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2p1 l21 c2 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2n2 l22 c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2p2 l22 c2 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xl2n3 l23 c2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2p3 l23 c2 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cl11 l11 0 2f
cl12 l12 0 2f
cl13 l13 0 2f
cl21 l21 0 2f
cl22 l22 0 2f
cl23 l23 0 2f

.control
set num_threads=1
save v(c1) v(c2) v(xdet1.diff) v(xdet2.diff) v(vref1) v(vref2)
let sentinel = -1e30
let missing = 0

* measure each offset over one slow period
* At 100 kHz and 0.4 V the differentiator output swings about 20 mV, several sigma of
* offset, and crosses vref slowly (13 mV/us). The peak edge trips at the offset less the
* threshold and the trough edge at the offset plus the threshold, so the mean of the
* differentiator output at the two edges is the offset referred to that node.
tran 5n 10u 0 5n
let half = v(vref1)[0]
let input1 = v(xdet1.diff) - v(vref1)
let input2 = v(xdet2.diff) - v(vref2)
foreach unit 1 2
  let tfall = sentinel
  let trise = sentinel
  let vfall = sentinel
  let vrise = sentinel
  meas tran tfall when v(c$unit)=$&half fall=1 from=1u > /dev/null
  meas tran trise when v(c$unit)=$&half rise=1 from=1u > /dev/null
  meas tran vfall find input$unit at=$&tfall > /dev/null
  meas tran vrise find input$unit at=$&trise > /dev/null
  let missing = missing + (tfall lt -1e29) + (trise lt -1e29) + (vfall lt -1e29) + (vrise lt -1e29)
  let offset$unit = 1e3*(vfall + vrise)/2
end
set offset1 = "$&offset1"
set offset2 = "$&offset2"
set missing_slow = "$&missing"

* measure the skew at 1 MHz and 500 kHz, 0.2 V each (TM = 0)
* A cycle's lag is the mean of its peak and trough edges, so its skew is the mean of the
* two edges' differences. Offset moves the two edges in opposite directions and appears
* in the edge skew only.
alterparam amplitude = 0.2
alterparam level = 0.8
foreach frequency 1e6 5e5
  alterparam freq = $frequency
  reset
  let stop = 6/$frequency
  tran 0.2n $&stop 0 1n

  * two periods to settle, four measured
  let missing = 0
  let periods = 4
  let period = 1/$frequency
  let start = 2*period
  let half = v(vref1)[0]
  let cycle_sum = 0
  let edge_max = 0
  let k = 0
  while k < periods
    let from = start + k*period
    let to = from + period
    let tfall1 = sentinel
    let tfall2 = sentinel
    let trise1 = sentinel
    let trise2 = sentinel
    meas tran tfall1 when v(c1)=$&half fall=1 from=$&from to=$&to > /dev/null
    meas tran tfall2 when v(c2)=$&half fall=1 from=$&from to=$&to > /dev/null
    meas tran trise1 when v(c1)=$&half rise=1 from=$&from to=$&to > /dev/null
    meas tran trise2 when v(c2)=$&half rise=1 from=$&from to=$&to > /dev/null
    let missing = missing + (tfall1 lt -1e29) + (tfall2 lt -1e29) + (trise1 lt -1e29) + (trise2 lt -1e29)
    let skew_fall = tfall2 - tfall1
    let skew_rise = trise2 - trise1
    let cycle_sum = cycle_sum + (skew_fall + skew_rise)/2
    if abs(skew_fall) > edge_max
      let edge_max = abs(skew_fall)
    end
    if abs(skew_rise) > edge_max
      let edge_max = abs(skew_rise)
    end
    let k = k + 1
  end
  let skew = 1e9*cycle_sum/periods
  let edge = 1e9*edge_max
  let frequency_value = $frequency
  if frequency_value > 7e5
    set skew_1mhz = "$&skew"
    set edge_1mhz = "$&edge"
    set missing_1mhz = "$&missing"
  else
    set skew_500khz = "$&skew"
    set edge_500khz = "$&edge"
    set missing_500khz = "$&missing"
  end
end

* print the figures
let missing = $missing_slow + $missing_1mhz + $missing_500khz
if missing = 0
  echo "offset1_mv = $offset1"
  echo "offset2_mv = $offset2"
  echo "skew_ns_1mhz = $skew_1mhz"
  echo "skew_ns_500khz = $skew_500khz"
  echo "edge_skew_ns_1mhz = $edge_1mhz"
  echo "edge_skew_ns_500khz = $edge_500khz"
else
  echo "measurements missing: $&missing"
end
.endc
.end
