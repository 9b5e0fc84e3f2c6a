* Power-on, supply ramp with pd held low

.param vcm_input=0.8 x1=0.314 x2=0.086 freq=1meg alpha=30
.include $ROOT/benches/whole_circuit.inc

* supply from 0 in 2 us; pd tied low through its source resistance
vdd vdd 0 pwl(0 0 2u {vdd})
vpd pdsrc 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save strobe
tran 2n 16u
wrdata power_on.txt v(strobe)
.endc
.end
