* Convert for 40 decisions, for the channel-phase sweep and the step-cap check

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=30 tstop=47u
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
