follower_inverter alone, small-signal gain and bandwidth from the TIA's output level
vvcc vcc 0 {vdd}

* vbn from the mirror bank's npn reference, 0.5 mA per emitter over 0.5 V of degeneration
iref vcc vbn dc 0.5m
xqr vbn vbn er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=2u l=7.2u b=0

* the TIA's outputs, 0.4 V below vcc behind 100 ohm of collector load
vmid sm 0 {vdd-0.4}
vsp sp sm dc 0 ac 0.5
vsn sn sm dc 0 ac 0.5 180
rsp sp tp 100
rsn sn tn 100

xdut tp tn bp bn vbn vcc 0 follower_inverter

* the sampler's bases, cascodes and Cclk bank as about 30 fF a side
clp bp 0 30f
cln bn 0 30f

.control
set num_threads=1
ac dec 40 100meg 300g
let gain = db((v(bp)-v(bn))/v(sp,sn))
meas ac gain_db find gain at=100meg
let target = gain_db - 3
meas ac bandwidth_hz when gain=target fall=1
let bandwidth_ghz = bandwidth_hz/1e9
print gain_db bandwidth_ghz
.endc
.end
