sef alone, track bandwidth from b to h with the inverter's load and the driver's input
vvcc vcc 0 {vdd}

* the mirror bank's 0.25 mA into the tails' own diode
iref vcc igt dc 250u

* vhc from the mirror bank's 1 mA sink through the 330 ohm on chip
ihc vhc 0 dc 1m

* clock held in track
vckt ckt 0 {vdd-0.9}
vckh ckh 0 {vdd-1.15}

* b from the inverter, 80 ohm of load 0.16 V below vcc
vmid bm vcc dc -0.16
vbp sp bm dc 0 ac 0.5
vbn sn bm dc 0 ac 0.5 180
rbp sp bp 80
rbn sn bn 80

xdut bp bn hp hn ckt ckh igt vhc vcc 0 sef

* the driver's input, about 30 fF a side
clp hp 0 30f
cln hn 0 30f

.control
set num_threads=1
ac dec 40 100meg 300g
let gain = db((v(hp)-v(hn))/v(sp,sn))
meas ac gain_db find gain at=100meg
let target = gain_db - 3
meas ac bandwidth_hz when gain=target fall=1
let bandwidth_ghz = bandwidth_hz/1e9
print gain_db bandwidth_ghz
.endc
.end
