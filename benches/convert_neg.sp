* Convert, TM = -0.57, 1.0 V common mode, 1 MHz, alpha = 250 degrees

.param vcm_input=1.0 x1=0.086 x2=0.314 freq=1meg alpha=250
.include $ROOT/benches/whole_circuit.inc

vdd vdd 0 {vdd}

* enable at 1 us with a 1 ns edge
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bit strobe pd xdut.rst xdut.y1p xdut.y1n xdut.y2p xdut.y2n vdd#branch
tran 2n 278u
wrdata whole.txt v(bit) v(strobe) v(pd) v(xdut.rst) v(xdut.y1p)-v(xdut.y1n) v(xdut.y2p)-v(xdut.y2n) i(vdd)
.endc
.end
