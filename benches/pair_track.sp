aegsampler_pair track mode, each channel in turn with the clock held, ac
.include $ROOT/spice/aegsampler_pair.sp
.include $ROOT/spice/pair_wire_loads.sp

vvcc vcc 0 {vdd}
iref vcc iref dc 100u
rirefsrc vcc iref 1meg

* floating differential source, noiseless 2 x 50 ohm
vin sp sn dc 0 ac 1
rref sn 0 1meg
rsp sp sp1 50 noisy=0
rsn sn sn1 50 noisy=0
ccp sp1 inp 20p
ccn sn1 inn 20p

* clock held through dc-coupled sources, centred on the 0.8 vcc termination tap
* side=1 puts channel a in track and b in hold, side=-1 the other way round
.param side=1
vkp kp 0 {0.8*vdd+0.4*side}
vkn kn 0 {0.8*vdd-0.4*side}
rkp kp clkp 50
rkn kn clkn 50

* codes of the pair's production trim, written on this one line by the pair_track command
.param ta3=1 ta2=0 ta1=0 ta0=0 tb3=1 tb2=0 tb1=0 tb0=0 k4=1 k3=0 k2=0 k1=0 k0=0 ga3=1 ga2=0 ga1=0 ga0=0 gb3=1 gb2=0 gb1=0 gb0=0

* code pins
vta3 trim_a3 0 {ta3*vddl}
vta2 trim_a2 0 {ta2*vddl}
vta1 trim_a1 0 {ta1*vddl}
vta0 trim_a0 0 {ta0*vddl}
vtb3 trim_b3 0 {tb3*vddl}
vtb2 trim_b2 0 {tb2*vddl}
vtb1 trim_b1 0 {tb1*vddl}
vtb0 trim_b0 0 {tb0*vddl}
vk4 skew4 0 {k4*vddl}
vk3 skew3 0 {k3*vddl}
vk2 skew2 0 {k2*vddl}
vk1 skew1 0 {k1*vddl}
vk0 skew0 0 {k0*vddl}
vga3 gain_a3 0 {ga3*vddl}
vga2 gain_a2 0 {ga2*vddl}
vga1 gain_a1 0 {ga1*vddl}
vga0 gain_a0 0 {ga0*vddl}
vgb3 gain_b3 0 {gb3*vddl}
vgb2 gain_b2 0 {gb2*vddl}
vgb1 gain_b1 0 {gb1*vddl}
vgb0 gain_b0 0 {gb0*vddl}

* adc terminations
rlpa outp_a vcc 50
rlna outn_a vcc 50
clpa outp_a 0 50f
clna outn_a 0 50f
rlpb outp_b vcc 50
rlnb outn_b vcc 50
clpb outp_b 0 50f
clnb outn_b 0 50f

xdut inp inn clkp clkn outp_a outn_a outp_b outn_b iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ skew4 skew3 skew2 skew1 skew0 gain_a3 gain_a2 gain_a1 gain_a0 gain_b3 gain_b2 gain_b1 gain_b0
+ vcc 0 aegsampler_pair

.nodeset v(xdut.vbn)=1.35 v(xdut.xbias.m0d)=0.42 v(iref)=1.45
.options rshunt=1e9

.control
set num_threads=1

* channel a in track
ac dec 40 100meg 100g
let gain_a = db((v(outp_a)-v(outn_a))/v(sp,sn))
meas ac gain_lf_a_db find gain_a at=1g
let target_a = gain_lf_a_db - 3
meas ac bandwidth_a_hz when gain_a=target_a fall=1
let bandwidth_a_ghz = bandwidth_a_hz/1e9
print gain_lf_a_db bandwidth_a_ghz

let zin_a = v(inp,inn)/(-i(vin))
let s11_a = db((zin_a-100)/(zin_a+100))
meas ac s11_a_db max s11_a from=100meg to=10g
print s11_a_db

* channel b in track
alterparam side=-1
reset
ac dec 40 100meg 100g
let gain_b = db((v(outp_b)-v(outn_b))/v(sp,sn))
meas ac gain_lf_b_db find gain_b at=1g
let target_b = gain_lf_b_db - 3
meas ac bandwidth_b_hz when gain_b=target_b fall=1
let bandwidth_b_ghz = bandwidth_b_hz/1e9
print gain_lf_b_db bandwidth_b_ghz

let zin_b = v(inp,inn)/(-i(vin))
let s11_b = db((zin_b-100)/(zin_b+100))
meas ac s11_b_db max s11_b from=100meg to=10g
print s11_b_db
.endc
.end
