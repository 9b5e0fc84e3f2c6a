* Convergence run at the convert_pos operating point

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=30 tstop=16u
.include $ROOT/benches/whole_circuit.inc
.include $ROOT/benches/solver_setting.inc

vdd vdd 0 {vdd}
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.include $ROOT/benches/whole_record.inc
.end
