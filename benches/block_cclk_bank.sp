cclk_bank alone, coupling capacitance at every code, one copy of the bank per code
vvcc vcc 0 {vdd}
vvbn vbn 0 1.35
vlogic on 0 {vddl}

* b driven differentially at its track level, every h held at its own
vbn bn 0 dc {vdd-0.2} ac 1
vbp bp 0 dc {vdd-0.2} ac 1 180

* code k sets trim<3:0> = k
vhp0 hp0 0 {vdd-1.1}
vhn0 hn0 0 {vdd-1.1}
x0 bp bn hp0 hn0 0 0 0 0 vbn 0 cclk_bank
vhp1 hp1 0 {vdd-1.1}
vhn1 hn1 0 {vdd-1.1}
x1 bp bn hp1 hn1 on 0 0 0 vbn 0 cclk_bank
vhp2 hp2 0 {vdd-1.1}
vhn2 hn2 0 {vdd-1.1}
x2 bp bn hp2 hn2 0 on 0 0 vbn 0 cclk_bank
vhp3 hp3 0 {vdd-1.1}
vhn3 hn3 0 {vdd-1.1}
x3 bp bn hp3 hn3 on on 0 0 vbn 0 cclk_bank
vhp4 hp4 0 {vdd-1.1}
vhn4 hn4 0 {vdd-1.1}
x4 bp bn hp4 hn4 0 0 on 0 vbn 0 cclk_bank
vhp5 hp5 0 {vdd-1.1}
vhn5 hn5 0 {vdd-1.1}
x5 bp bn hp5 hn5 on 0 on 0 vbn 0 cclk_bank
vhp6 hp6 0 {vdd-1.1}
vhn6 hn6 0 {vdd-1.1}
x6 bp bn hp6 hn6 0 on on 0 vbn 0 cclk_bank
vhp7 hp7 0 {vdd-1.1}
vhn7 hn7 0 {vdd-1.1}
x7 bp bn hp7 hn7 on on on 0 vbn 0 cclk_bank
vhp8 hp8 0 {vdd-1.1}
vhn8 hn8 0 {vdd-1.1}
x8 bp bn hp8 hn8 0 0 0 on vbn 0 cclk_bank
vhp9 hp9 0 {vdd-1.1}
vhn9 hn9 0 {vdd-1.1}
x9 bp bn hp9 hn9 on 0 0 on vbn 0 cclk_bank
vhp10 hp10 0 {vdd-1.1}
vhn10 hn10 0 {vdd-1.1}
x10 bp bn hp10 hn10 0 on 0 on vbn 0 cclk_bank
vhp11 hp11 0 {vdd-1.1}
vhn11 hn11 0 {vdd-1.1}
x11 bp bn hp11 hn11 on on 0 on vbn 0 cclk_bank
vhp12 hp12 0 {vdd-1.1}
vhn12 hn12 0 {vdd-1.1}
x12 bp bn hp12 hn12 0 0 on on vbn 0 cclk_bank
vhp13 hp13 0 {vdd-1.1}
vhn13 hn13 0 {vdd-1.1}
x13 bp bn hp13 hn13 on 0 on on vbn 0 cclk_bank
vhp14 hp14 0 {vdd-1.1}
vhn14 hn14 0 {vdd-1.1}
x14 bp bn hp14 hn14 0 on on on vbn 0 cclk_bank
vhp15 hp15 0 {vdd-1.1}
vhn15 hn15 0 {vdd-1.1}
x15 bp bn hp15 hn15 on on on on vbn 0 cclk_bank

.control
set num_threads=1
ac lin 1 1g 1g
let cp = vector(16)
let cn = vector(16)
let cp[0] = imag(i(vhp0))/(2*pi*1e9)*1e15
let cn[0] = -imag(i(vhn0))/(2*pi*1e9)*1e15
let cp[1] = imag(i(vhp1))/(2*pi*1e9)*1e15
let cn[1] = -imag(i(vhn1))/(2*pi*1e9)*1e15
let cp[2] = imag(i(vhp2))/(2*pi*1e9)*1e15
let cn[2] = -imag(i(vhn2))/(2*pi*1e9)*1e15
let cp[3] = imag(i(vhp3))/(2*pi*1e9)*1e15
let cn[3] = -imag(i(vhn3))/(2*pi*1e9)*1e15
let cp[4] = imag(i(vhp4))/(2*pi*1e9)*1e15
let cn[4] = -imag(i(vhn4))/(2*pi*1e9)*1e15
let cp[5] = imag(i(vhp5))/(2*pi*1e9)*1e15
let cn[5] = -imag(i(vhn5))/(2*pi*1e9)*1e15
let cp[6] = imag(i(vhp6))/(2*pi*1e9)*1e15
let cn[6] = -imag(i(vhn6))/(2*pi*1e9)*1e15
let cp[7] = imag(i(vhp7))/(2*pi*1e9)*1e15
let cn[7] = -imag(i(vhn7))/(2*pi*1e9)*1e15
let cp[8] = imag(i(vhp8))/(2*pi*1e9)*1e15
let cn[8] = -imag(i(vhn8))/(2*pi*1e9)*1e15
let cp[9] = imag(i(vhp9))/(2*pi*1e9)*1e15
let cn[9] = -imag(i(vhn9))/(2*pi*1e9)*1e15
let cp[10] = imag(i(vhp10))/(2*pi*1e9)*1e15
let cn[10] = -imag(i(vhn10))/(2*pi*1e9)*1e15
let cp[11] = imag(i(vhp11))/(2*pi*1e9)*1e15
let cn[11] = -imag(i(vhn11))/(2*pi*1e9)*1e15
let cp[12] = imag(i(vhp12))/(2*pi*1e9)*1e15
let cn[12] = -imag(i(vhn12))/(2*pi*1e9)*1e15
let cp[13] = imag(i(vhp13))/(2*pi*1e9)*1e15
let cn[13] = -imag(i(vhn13))/(2*pi*1e9)*1e15
let cp[14] = imag(i(vhp14))/(2*pi*1e9)*1e15
let cn[14] = -imag(i(vhn14))/(2*pi*1e9)*1e15
let cp[15] = imag(i(vhp15))/(2*pi*1e9)*1e15
let cn[15] = -imag(i(vhn15))/(2*pi*1e9)*1e15
let lsb_ff = (cp[15] - cp[0])/15
let cmin_ff = cp[0]
let cmax_ff = cp[15]
let worst = 100
let code = 0
while code < 15
  let up = min(cp[code+1] - cp[code], cn[code+1] - cn[code])/lsb_ff
  if up < worst
    let worst = up
  end
  let code = code + 1
end
let min_step_lsb = worst
print cmin_ff cmax_ff lsb_ff min_step_lsb
print cp cn
.endc
.end
