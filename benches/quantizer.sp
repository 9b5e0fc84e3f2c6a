* Quantizer decisions at small and large inputs of both signs

.include $ROOT/design/quantizer.spice
.options klu bypass=1
* Damp the trapezoidal rule, as the whole-circuit decks do.
.options xmu=0.4

.param tmax=2n
.csparam tmax={tmax}

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* reset for the first 50 ns, as rst_q in the sequencer's reset
vrst rst 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)

* one decision every 200 ns, dec high for 60 ns, which the sequencer holds until after the strobe
vdec dec 0 pulse(0 {vdd} 100n 0.2n 0.2n 60n 200n)

* Differential levels of y1 and y2 in mV, changed 80 ns before each decision: 2 mV of each sign,
* the same after 0.5 V of the other sign, and nearly equal y1 and y2 of opposite signs, which a
* weight error of 3 % would decide the other way.
vy1 y1 0 pwl(0 2m 220n 2m 221n -2m 420n -2m 421n -2m 620n -2m 621n 2m 820n 2m 821n 500m 1020n 500m
+ 1021n -2m 1220n -2m 1221n -500m 1420n -500m 1421n 2m 1620n 2m 1621n 300m 1820n 300m 1821n -300m
+ 2020n -300m 2021n -2m 2220n -2m 2221n 2m)
vy2 y2 0 pwl(0 2m 220n 2m 221n -2m 420n -2m 421n -2m 620n -2m 621n 2m 820n 2m 821n 500m 1020n 500m
+ 1021n -2m 1220n -2m 1221n -500m 1420n -500m 1421n 2m 1620n 2m 1621n -290m 1820n -290m 1821n 290m
+ 2020n 290m 2021n -2m 2220n -2m 2221n 2m)

* integrator outputs around the common mode
by1p y1p 0 v = {vdd/2} + v(y1)/2
by1n y1n 0 v = {vdd/2} - v(y1)/2
by2p y2p 0 v = {vdd/2} + v(y2)/2
by2n y2n 0 v = {vdd/2} - v(y2)/2

xq y1p y1n y2p y2n vcm dec rst bit strobe vdd 0 quantizer

* output loads: a flip-flop input and its wire each, and the sequencer's gates on the strobe
xlb bit bitl vdd 0 inv
xls strobe strobel vdd 0 inv
cbit bit 0 20f
cstrobe strobe 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bit strobe dec y1 y2
tran $&tmax 2.45u
rusage all
let sum = v(y1) + v(y2)
let bit = v(bit)
let strobe = v(strobe)
let dec = v(dec)
wrdata quantizer.txt bit strobe dec sum
.endc
.end
