tia alone, differential s11 at the pins and gain from the pins, loaded by the inverter
.include $ROOT/spice/follower_inverter.sp

vvcc vcc 0 {vdd}

* vbn from the mirror bank's npn reference, 0.5 mA per emitter over 0.5 V of degeneration
iref vcc vbn dc 0.5m
xqr vbn vbn er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=2u l=7.2u b=0

* the inverter's own reference of the same kind
irefi vcc vbi dc 0.5m
xqri vbi vbi eri 0 npn13G2 Nx=1
xrri eri 0 0 rppd w=2u l=7.2u b=0

* one floating source behind 2 x 50 ohm, ac-coupled through 20 pF
vin sp sn dc 0 ac 1
rref sn 0 1meg
rsp sp sp1 50
rsn sn sn1 50
ccp sp1 inp 20p
ccn sn1 inn 20p

* feedback closed as in the top netlist
xdut inp inn outp outn outn outp vbn vcc 0 tia

* the inverter as load, its outputs on about 30 fF of sampler a side
xload outp outn bp bn vbi vcc 0 follower_inverter
clp bp 0 30f
cln bn 0 30f

.control
set num_threads=1
ac dec 40 100meg 10g
let zin = v(inp,inn)/(-i(vin))
let s11 = db((zin-100)/(zin+100))
meas ac s11_db max s11
let gain = db(v(outp,outn)/v(inp,inn))
meas ac gain_db find gain at=100meg
print s11_db gain_db
.endc
.end
