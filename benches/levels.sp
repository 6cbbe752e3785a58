aegsampler levels, clock running and no input
.include $ROOT/spice/aegsampler.sp

.include $ROOT/benches/stimulus.sp
.include $ROOT/spice/wire_loads.sp
.param ain=0

.options method=trap reltol=1e-4

.control
set num_threads=1
save v(clkp) v(clkn) v(xdut.tp) v(xdut.xfi.ea) v(xdut.bp) v(xdut.hp) v(xdut.xsef.yp) v(xdut.xsef.ep) v(xdut.vhc) v(xdut.xdrv.ep) v(xdut.ckt) v(xdut.ckh) v(outp)
tran 0.25p 0.61n 0 0.5p
let clock = v(clkp)-v(clkn)
set wr_singlescale
set wr_vecnames
wrdata levels.dat clock v(xdut.tp) v(xdut.xfi.ea) v(xdut.bp) v(xdut.hp) v(xdut.xsef.yp) v(xdut.xsef.ep) v(xdut.vhc) v(xdut.xdrv.ep) v(xdut.ckt) v(xdut.ckh) v(outp)
.endc
.end
