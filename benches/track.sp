aegsampler track mode, clock held in track, ac and noise
.include $ROOT/spice/aegsampler.sp

vvcc vcc 0 {vdd}
iref vcc iref dc 100u
rirefsrc vcc iref 1meg

* one floating differential source keeps .noise referred to a single input
* the source resistors are noiseless so the figure is the macro's own
vin sp sn dc 0 ac 1
rref sn 0 1meg
rsp sp sp1 50 noisy=0
rsn sn sn1 50 noisy=0
ccp sp1 inp 20p
ccn sn1 inn 20p

* clock held in track through dc-coupled sources, centred on the 0.8 vcc termination tap
vkp kp 0 {0.8*vdd+0.4}
vkn kn 0 {0.8*vdd-0.4}
rkp kp clkp 50
rkn kn clkn 50

* trim code, set from trim_code in the control section
.param b3=1 b2=0 b1=0 b0=0
vt3 trim3 0 {b3*vddl}
vt2 trim2 0 {b2*vddl}
vt1 trim1 0 {b1*vddl}
vt0 trim0 0 {b0*vddl}

rlp outp vcc 50
rln outn vcc 50
clp outp 0 50f
cln outn 0 50f

xdut inp inn clkp clkn outp outn iref trim3 trim2 trim1 trim0 vcc 0 aegsampler
.include $ROOT/spice/wire_loads.sp
.nodeset v(xdut.vbn)=1.35 v(xdut.xbias.m0d)=0.42 v(iref)=1.45

.control
set num_threads=1

* the production trim's code, written here by the track command before the run
set trim_code = 8

* least bandwidth over every code, printed beside the trimmed figure
let least = 1e15
let leastcode = -1
foreach code 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0
  let c = $code
  let bit3 = floor(c/8)
  let bit2 = floor(c/4) - 2*bit3
  let bit1 = floor(c/2) - 4*bit3 - 2*bit2
  let bit0 = c - 8*bit3 - 4*bit2 - 2*bit1
  alterparam b3=$&bit3
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  ac dec 40 100meg 100g
  let gain_db = db((v(outp)-v(outn))/v(sp,sn))
  meas ac lf find gain_db at=1g
  let target = lf - 3
  meas ac f3 when gain_db=target fall=1
  if f3 < least
    let least = f3
    let leastcode = c
  end
  destroy all
end
let bandwidth_all_codes_ghz = least/1e9
echo "least bandwidth at code $&leastcode"
print bandwidth_all_codes_ghz

* trimmed code for the bandwidth, gain, s11 and noise
let c = $trim_code
let bit3 = floor(c/8)
let bit2 = floor(c/4) - 2*bit3
let bit1 = floor(c/2) - 4*bit3 - 2*bit2
let bit0 = c - 8*bit3 - 4*bit2 - 2*bit1
alterparam b3=$&bit3
alterparam b2=$&bit2
alterparam b1=$&bit1
alterparam b0=$&bit0
reset
ac dec 40 100meg 100g
let gain = (v(outp)-v(outn))/v(sp,sn)
let gain_db = db(gain)
wrdata track_response.dat gain_db
meas ac gain_lf_db find gain_db at=1g
let target = gain_lf_db - 3
meas ac bandwidth_hz when gain_db=target fall=1
let bandwidth_ghz = bandwidth_hz/1e9
print gain_lf_db bandwidth_ghz

let zin = v(inp,inn)/(-i(vin))
let gamma = (zin-100)/(zin+100)
let s11 = db(gamma)
meas ac s11_db max s11 from=100meg to=10g
print s11_db

let pins = mag((v(outp)-v(outn))/v(inp,inn))
meas ac pin_gain_10g find pins at=10g
set pin_gain = $&pin_gain_10g
noise v(outp,outn) vin lin 2 10g 10.001g
setplot noise1
let onoise10 = onoise_spectrum[0]
let noise_nv_rthz = 1e9*onoise10/$pin_gain
echo "note: noise_nv_rthz is an estimate from .noise, referred to the input pins, source resistors noiseless"
print noise_nv_rthz
.endc
.end
