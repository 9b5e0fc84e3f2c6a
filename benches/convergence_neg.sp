* Convergence run at the convert_neg operating point

.param vcm_input=1.0 x1=0.086 x2=0.314 freq=1meg alpha=250 tstop=16u
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/solver_setting.inc

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
