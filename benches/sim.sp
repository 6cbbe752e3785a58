aegsampler whole circuit, mid-scale trim, 64 holds at 20 GS/s
.include $ROOT/spice/aegsampler.sp

.include $ROOT/benches/stimulus.sp
.include $ROOT/spice/wire_loads.sp

.save v(clkp) v(clkn) v(outp) v(outn) v(inp) v(inn) i(vvcc)
* gear stalls on breakpoints such as the stop time in the hbt models, trapezoidal does not
.options method=trap reltol=1e-4

.control
set num_threads=1
tran 0.25p 3.71n 0 0.5p
let clock = v(clkp)-v(clkn)
let output = v(outp)-v(outn)
let input = v(inp)-v(inn)
let supply = -i(vvcc)
set wr_singlescale
set wr_vecnames
wrdata sim.dat clock output input supply
.endc
.end
