* Whole-circuit bench body

.include $ROOT/design/phase_generator.spice
.include $ROOT/design/quantizer.spice
.include $ROOT/design/integrator1.spice
.include $ROOT/design/integrator2.spice
.include $ROOT/design/nenro_core.spice

* Cap the step at 2 ns, because the solver's own error control lets a fast logic sequence
* pass inside one step; make convergence judges these settings against a fine reference.
.param tmax_production=2n
.param tmax={tmax_production}
.options klu bypass=1
* Damp the trapezoidal rule: its ringing over a 2 ns step flipped latches with no input active.
.options xmu=0.4

xdut vdd 0 in1 in2 pd bit strobe nenro_core

* resonator outputs through their 1 kOhm source impedance
vs1 src1 0 sin({vcm_input} {x1} {freq} 0 0 0)
vs2 src2 0 sin({vcm_input} {x2} {freq} 0 0 {-alpha})
rs1 src1 in1 1k
rs2 src2 in2 1k

rpd pdsrc pd 1k

* outputs load: a flip-flop input and its wire each
xlb bit bitl vdd 0 inv
xls strobe strobel vdd 0 inv
cbit bit 0 20f
cstrobe strobe 0 20f
