driver alone, small-signal gain and bandwidth from the hold node into 50 ohm
vvcc vcc 0 {vdd}

* the mirror bank's 0.3 mA into the tails' own diode
* the operating point can settle with igd at some 1e10 V and every device off, so igd
* starts from its working level
iref vcc igd dc 300u
.nodeset v(igd)=0.7

* h from the sampler's followers, about 12 ohm of output resistance at the hold level
vmid hm vcc dc -1.17
vhp sp hm dc 0 ac 0.5
vhn sn hm dc 0 ac 0.5 180
rhp sp hp 12
rhn sn hn 12

* cascode bases on the sampler's hold-cascode base line
vvb vb vcc dc -0.36

xdut hp hn outp outn igd vb 0 driver

* 50 ohm to vcc and 50 fF on each output
rlp outp vcc 50
rln outn vcc 50
clp outp 0 50f
cln outn 0 50f

.control
set num_threads=1
ac dec 40 100meg 300g
let gain = db(v(outp,outn)/v(sp,sn))
meas ac gain_db find gain at=100meg
let target = gain_db - 3
meas ac bandwidth_hz when gain=target fall=1
let bandwidth_ghz = bandwidth_hz/1e9
print gain_db bandwidth_ghz
.endc
.end
