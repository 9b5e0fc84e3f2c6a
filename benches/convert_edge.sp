* Convert at the end of the sensor range, TM = +0.6 (X1 = 0.32 V, X2 = 0.08 V), 0.8 V common
* mode, 1 MHz, alpha = 90 degrees

.param vcm_input=0.8 x1=0.32 x2=0.08 freq=1meg alpha=90 tstop=278u
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
