* Convert, TM = +0.57, 0.8 V common mode, 1 MHz, alpha = 90 degrees (channel 2 lags a quarter
* period)

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=90 tstop=278u
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
