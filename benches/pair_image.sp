aegsampler_pair interleaving image at mid-scale codes, 19.0625 GHz, 64 periods at 20 GHz
.include $ROOT/spice/aegsampler_pair.sp

.include $ROOT/benches/pair_stimulus.sp
.include $ROOT/spice/pair_wire_loads.sp
.param fin={40g*61/128}

.save v(clkp) v(clkn) v(outp_a) v(outn_a) v(outp_b) v(outn_b) v(inp) v(inn)
.options method=trap reltol=1e-4

.control
set num_threads=1
tran 0.25p 3.45n 0 0.5p
let clock = v(clkp)-v(clkn)
let output_a = v(outp_a)-v(outn_a)
let output_b = v(outp_b)-v(outn_b)
let input = v(inp)-v(inn)
set wr_singlescale
set wr_vecnames
wrdata pair_image.dat clock output_a output_b input
.endc
.end
