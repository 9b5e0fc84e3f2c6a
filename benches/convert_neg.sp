* Convert, TM = -0.57, 1.0 V common mode, 1 MHz, alpha = 250 degrees

.param vcm_input=1.0 x1=0.086 x2=0.314 freq=1meg alpha=250 tstop=278u
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
