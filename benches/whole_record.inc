* Whole-circuit record, from enable to tstop

.csparam tmax={tmax}
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save bit strobe pd xdut.rst xdut.y1p xdut.y1n xdut.y2p xdut.y2n vdd#branch src1 src2
save xdut.xf1 xdut.xf2 xdut.tt_pk1 xdut.tt_tr1 xdut.tt_pk2 xdut.tt_tr2
* plate nets as the extracted first integrator names them
save xdut.xint1.xnetwork_tin_pk1 xdut.xint1.xnetwork_bin_pk1 xdut.xint1.xnetwork_tin_tr1
save xdut.xint1.xnetwork_bin_tr1 xdut.xint1.xnetwork_tfb_pk1 xdut.xint1.xnetwork_bfb_pk1
save xdut.xint1.xnetwork_tfb_tr1 xdut.xint1.xnetwork_bfb_tr1 xdut.xint1.xnetwork_tin_pk2
save xdut.xint1.xnetwork_bin_pk2 xdut.xint1.xnetwork_tin_tr2 xdut.xint1.xnetwork_bin_tr2
save xdut.xint1.xnetwork_tfb_pk2 xdut.xint1.xnetwork_bfb_pk2 xdut.xint1.xnetwork_tfb_tr2
save xdut.xint1.xnetwork_bfb_tr2
tran $&tmax $&tstop
rusage all

* name every column, so the reader can check what it gets
let bit = v(bit)
let strobe = v(strobe)
let pd = v(pd)
let rst = v(xdut.rst)
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let supply = i(vdd)
let src1 = v(src1)
let src2 = v(src2)
let xf1 = v(xdut.xf1)
let xf2 = v(xdut.xf2)
let tt_pk1 = v(xdut.tt_pk1)
let tt_tr1 = v(xdut.tt_tr1)
let tt_pk2 = v(xdut.tt_pk2)
let tt_tr2 = v(xdut.tt_tr2)

* voltage across each sampling capacitor, input side less vcm_in side
let cin_pk1 = v(xdut.xint1.xnetwork_bin_pk1) - v(xdut.xint1.xnetwork_tin_pk1)
let cin_tr1 = v(xdut.xint1.xnetwork_bin_tr1) - v(xdut.xint1.xnetwork_tin_tr1)
let cfb_pk1 = v(xdut.xint1.xnetwork_bfb_pk1) - v(xdut.xint1.xnetwork_tfb_pk1)
let cfb_tr1 = v(xdut.xint1.xnetwork_bfb_tr1) - v(xdut.xint1.xnetwork_tfb_tr1)
let cin_pk2 = v(xdut.xint1.xnetwork_bin_pk2) - v(xdut.xint1.xnetwork_tin_pk2)
let cin_tr2 = v(xdut.xint1.xnetwork_bin_tr2) - v(xdut.xint1.xnetwork_tin_tr2)
let cfb_pk2 = v(xdut.xint1.xnetwork_bfb_pk2) - v(xdut.xint1.xnetwork_tfb_pk2)
let cfb_tr2 = v(xdut.xint1.xnetwork_bfb_tr2) - v(xdut.xint1.xnetwork_tfb_tr2)
wrdata whole.txt bit strobe pd rst y1 y2 supply src1 src2 xf1 xf2 tt_pk1 tt_tr1 tt_pk2 tt_tr2
+ cin_pk1 cin_tr1 cfb_pk1 cfb_tr1 cin_pk2 cin_tr2 cfb_pk2 cfb_tr2
.endc
