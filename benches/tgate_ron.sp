* Transmission gate on-resistance over the input range

xdut a b en enb vdd 0 tgate
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.9
vb b a 10m

.control
set num_threads=1
dc va 0.47 1.33 0.01
let ron = 10m/abs(i(vb))
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
.endc
.end
