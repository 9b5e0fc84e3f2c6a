* Sleep, power-down supply current with the inputs driven

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=30
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* held powered down
vpd pdsrc 0 {vdd}

.control
set num_threads=1
save vdd#branch
tran 2n 10u
meas tran supply_a avg i(vdd) from=5u to=10u > /dev/null
if supply_a > -1
  let supply_ua = -supply_a*1e6
  print supply_ua
end
.endc
.end
