mirror_bank alone, output currents into the blocks' own loads and a power-up from 0 V
.param tramp=1u
vvcc vcc 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* 100 uA reference behind 1 Mohm, reaching full value as vcc passes 1.5 V
iiref vcc iref dc 100u pwl(0 0 {tramp*1.5/vdd} 0 {tramp*1.5/vdd+10n} 100u)
rirefsrc vcc iref 1meg

xdut iref vbn vbp igd igt ihc vcc 0 mirror_bank

* vbn into the tails that it biases in the clock buffer, vbp into those of the tia and the
* follower_inverter, all collectors held 0.9 V under vcc
btc tc 0 v=max(v(vcc)-0.9, 0)
xq5 tc vbn t5 0 npn13G2 Nx=3
xr5 t5 0 0 rppd w=7u l=3.3u b=0
xq6 tc vbn t6 0 npn13G2 Nx=6
xr6 t6 0 0 rppd w=6u l=3.6u b=0
xq7 tc vbn t7 0 npn13G2 Nx=6
xr7 t7 0 0 rppd w=6u l=3.6u b=0
xta tc vbp ta 0 npn13G2 Nx=8
xrta ta 0 0 rppd w=7.5u l=3.096u b=0
xtb tc vbp tb 0 npn13G2 Nx=8
xrtb tb 0 0 rppd w=7.5u l=3.096u b=0
xtc tc vbp tf 0 npn13G2 Nx=4
xrtc tf 0 0 rppd w=5u l=3.362u b=0
xtd tc vbp tg 0 npn13G2 Nx=4
xrtd tg 0 0 rppd w=5u l=3.362u b=0

* the driver's and the sampler's tail diodes, and the sampler's 330 ohm hold-cascode resistor
vmigd igd igdl dc 0
xmd igdl igdl 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 ad=1.45p as=1.45p pd=11u ps=11u
vmigt igt igtl dc 0
xmt igtl igtl 0 0 sg13_lv_nmos w=50u l=1u ng=1 ad=14.5p as=14.5p pd=100.6u ps=100.6u
xrhc vcc hcl 0 rppd w=4u l=5.05u b=0
vmihc hcl ihc dc 0

.control
set num_threads=1
option method=gear reltol=1e-4

op
let i_vbn_ma = 1e3*(@q.xdut.xqr.qnpn13g2[ic] + @q.xdut.xqr.qnpn13g2[ib])
let i_vbp_ma = 1e3*(@q.xdut.xqp.qnpn13g2[ic] + @q.xdut.xqp.qnpn13g2[ib])
let i_igd_ma = 1e3*i(vmigd)
let i_igt_ma = 1e3*i(vmigt)
let i_ihc_ma = 1e3*i(vmihc)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
print i_vbn_ma i_vbp_ma i_igd_ma i_igt_ma i_ihc_ma vbn_v vbp_v

* power-up: the outputs 2 us after vcc reaches its value
save i(vmigt) i(vmihc) i(vmigd)
tran 5n 3u 0 5n
let last = length(time) - 1
let start_igt_ma = 1e3*i(vmigt)[last]
let start_ihc_ma = 1e3*i(vmihc)[last]
let start_igd_ma = 1e3*i(vmigd)[last]
print start_igt_ma start_ihc_ma start_igd_ma

* departure of igt and ihc from 0.25 mA and 1 mA, settled or after power-up
let errors = vector(4)
let errors[0] = abs(op1.i_igt_ma/0.25 - 1)
let errors[1] = abs(op1.i_ihc_ma/1.0 - 1)
let errors[2] = abs(start_igt_ma/0.25 - 1)
let errors[3] = abs(start_ihc_ma/1.0 - 1)
let flat_error_pct = 100*vecmax(errors)
print flat_error_pct
.endc
.end
