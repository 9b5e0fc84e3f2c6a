* Convert, ten cycles only, for run-time records

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=30
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save strobe
tran 2n 16u
wrdata ten.txt v(strobe)
.endc
.end
