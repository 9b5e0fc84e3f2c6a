Two peak detectors at X = 0.314 V and 0.086 V

* Ideal vdd/2 on vref and ideal 4 uA sinks on ib stand in for the bias block.

.param freq=1e6
.param ibias=4u

* supplies, one for each detector and one for the loads
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vdd/2}
vpd pd 0 0

* channel 1
vsrc1 src1 0 sin(0.8 0.314 {freq})
rsrc1 src1 in1 1k
xsample1 in1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xdet1 vdd1 0 in1 c1 ib1 vref pd peak_detector
iib1 ib1 0 {ibias}

* channel 2, same phase
vsrc2 src2 0 sin(0.8 0.086 {freq})
rsrc2 src2 in2 1k
xsample2 in2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xdet2 vdd2 0 in2 c2 ib2 vref pd peak_detector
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
save v(in1) v(in2) v(c1) v(c2) v(xdet1.diff) v(xdet2.diff) v(vref) v(vdd1) i(vdd1)

* Each run settles for two periods, then eight periods are measured. A meas that fails
* leaves its sentinel, which is counted in missing, and then no figure is printed.
* Results are kept in shell variables, because each run's vectors stay in its own plot.
foreach frequency 1e6 5e5
  alterparam freq = $frequency
  reset
  let settle_periods = 2
  let periods = 8
  let sentinel = -1e30
  let threshold_max = 0
  let missing = 0
  let extra_edges = 0
  let period = 1/$frequency
  let start = settle_periods*period
  let stop = (settle_periods + periods)*period
  tran 0.5n $&stop 0 1n

  * thresholds and derivatives
  let half = v(vdd1)[0]/2
  let vrefdc = v(vref)[0]
  let slope1 = deriv(v(in1))
  let slope2 = deriv(v(in2))
  let diff1 = v(xdet1.diff)
  let diff2 = v(xdet2.diff)
  let dslope1 = deriv(diff1)
  let dslope2 = deriv(diff2)

  * count c edges over the measured window
  let n = length(time)
  let inside = (time ge start) and (time le stop)
  foreach ch 1 2
    let high = v(c$ch) gt half
    let change = abs(high[1,n-1] - high[0,n-2])*inside[1,n-1]
    let edges = mean(change)*length(change)
    if edges - 2*periods > extra_edges
      let extra_edges = edges - 2*periods
    end
  end

  let error_max = 0
  let skew_max = 0
  let k = 0
  while k < periods
    let from = start + k*period
    let to = from + period

    * extremes, edges and samples of each channel
    foreach ch 1 2
      let tpeak$ch = sentinel
      let ttrough$ch = sentinel
      let vmax$ch = sentinel
      let vmin$ch = sentinel
      let tfall$ch = sentinel
      let trise$ch = sentinel
      let vpeak$ch = sentinel
      let vtrough$ch = sentinel
      let zfall$ch = sentinel
      let zrise$ch = sentinel
      let sfall$ch = sentinel
      let srise$ch = sentinel
      meas tran tpeak$ch when slope$ch=0 fall=1 from=$&from to=$&to > /dev/null
      meas tran ttrough$ch when slope$ch=0 rise=1 from=$&from to=$&to > /dev/null
      meas tran vmax$ch max v(in$ch) from=$&from to=$&to > /dev/null
      meas tran vmin$ch min v(in$ch) from=$&from to=$&to > /dev/null
      meas tran tfall$ch when v(c$ch)=$&half fall=1 from=$&from to=$&to > /dev/null
      meas tran trise$ch when v(c$ch)=$&half rise=1 from=$&from to=$&to > /dev/null
      let edge = tfall$ch
      meas tran vpeak$ch find v(in$ch) at=$&edge > /dev/null
      let edge = trise$ch
      meas tran vtrough$ch find v(in$ch) at=$&edge > /dev/null
      meas tran zfall$ch when diff$ch=$&vrefdc fall=1 from=$&from to=$&to > /dev/null
      meas tran zrise$ch when diff$ch=$&vrefdc rise=1 from=$&from to=$&to > /dev/null
      let edge = zfall$ch
      meas tran sfall$ch find dslope$ch at=$&edge > /dev/null
      let edge = zrise$ch
      meas tran srise$ch find dslope$ch at=$&edge > /dev/null
      let missing = missing + (tpeak$ch lt -1e29) + (ttrough$ch lt -1e29) + (vmax$ch lt -1e29)
      let missing = missing + (vmin$ch lt -1e29) + (tfall$ch lt -1e29) + (trise$ch lt -1e29)
      let missing = missing + (vpeak$ch lt -1e29) + (vtrough$ch lt -1e29) + (zfall$ch lt -1e29)
      let missing = missing + (zrise$ch lt -1e29) + (sfall$ch lt -1e29) + (srise$ch lt -1e29)
    end

    * sampled ratio against the node's own ratio
    let xs1 = vpeak1 - vtrough1
    let xs2 = vpeak2 - vtrough2
    let xt1 = vmax1 - vmin1
    let xt2 = vmax2 - vmin2
    let error = abs((xs1 - xs2)/(xs1 + xs2) - (xt1 - xt2)/(xt1 + xt2))
    if error > error_max
      let error_max = error
    end

    * skew of matching edges from the node's extremes
    let skew_fall = abs((tfall1 - tpeak1) - (tfall2 - tpeak2))
    let skew_rise = abs((trise1 - ttrough1) - (trise2 - ttrough2))
    if skew_fall > skew_max
      let skew_max = skew_fall
    end
    if skew_rise > skew_max
      let skew_max = skew_rise
    end

    * Delay from the differentiator zero is t0 + V/slope; two slopes give V.
    let threshold_fall = abs(((tfall2 - zfall2) - (tfall1 - zfall1))/(1/abs(sfall2) - 1/abs(sfall1)))
    let threshold_rise = abs(((trise2 - zrise2) - (trise1 - zrise1))/(1/abs(srise2) - 1/abs(srise1)))
    if threshold_fall > threshold_max
      let threshold_max = threshold_fall
    end
    if threshold_rise > threshold_max
      let threshold_max = threshold_rise
    end

    let k = k + 1
  end

  let frequency_value = $frequency
  if frequency_value > 7e5
    let current_avg = sentinel
    meas tran current_avg avg i(vdd1) from=$&start to=$&stop > /dev/null
    let missing = missing + (current_avg lt -1e29)
    let supply = -current_avg*1e6
    let skew = skew_max*1e9
    set error_1mhz = "$&error_max"
    set skew_1mhz = "$&skew"
    set supply = "$&supply"
    set threshold_1mhz = "$&threshold_max"
    set missing_1mhz = "$&missing"
    set edges_1mhz = "$&extra_edges"
  else
    let skew = skew_max*1e9
    set error_500khz = "$&error_max"
    set skew_500khz = "$&skew"
    set threshold_500khz = "$&threshold_max"
    set missing_500khz = "$&missing"
    set edges_500khz = "$&extra_edges"
  end
end

* figures
let missing = $missing_1mhz + $missing_500khz
let threshold = 1e3*max($threshold_1mhz, $threshold_500khz)
let extra_edges = max($edges_1mhz, $edges_500khz)
if missing = 0
  echo "ratio_error_1mhz = $error_1mhz"
  echo "ratio_error_500khz = $error_500khz"
  echo "skew_ns_1mhz = $skew_1mhz"
  echo "skew_ns_500khz = $skew_500khz"
  echo "threshold_mv = $&threshold"
  echo "supply_ua = $supply"
  echo "extra_edges = $&extra_edges"
else
  echo "measurements missing: $&missing"
end
.endc
.end
