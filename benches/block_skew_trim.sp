clock_buffer_pair and skew_trim, spacing of the two channels' sampling instants against the skew code
.include $ROOT/spice/sef.sp
.param fclk=20g aclk=0.2
.param b4=1 b3=0 b2=0 b1=0 b0=0
vvcc vcc 0 {vdd}

* vbn from the mirror bank's npn reference, 0.5 mA per emitter over 0.5 V of degeneration
iref vcc vbn dc 0.5m
xqr vbn vbn er 0 npn13G2 Nx=1
xrr er 0 0 rppd w=2u l=7.2u b=0

* clock, 800 mVpp open-circuit differential from 2 x 50 ohm through 20 pF
* each coupling capacitor starts with the voltage that the running sine leaves on it
.func steady(f) {100/(2*3.14159265*f*20e-12)/(10000+(1/(2*3.14159265*f*20e-12))**2)}
vkp kp 0 dc 0 sin(0 {aclk} {fclk})
vkn kn 0 dc 0 sin(0 {-aclk} {fclk})
rkp kp kp1 50
rkn kn kn1 50
vkp0 kp1 kp2 pwl(0 {aclk*steady(fclk)} 0.1p 0)
vkn0 kn1 kn2 pwl(0 {-aclk*steady(fclk)} 0.1p 0)
ckp kp2 clkp 20p
ckn kn2 clkn 20p

xdut clkp clkn ckt ckh ap an vbn vcc 0 clock_buffer_pair

* skew code from logic at vddl
iisk vcc isk dc 30u
vs4 n4 0 {vddl*b4}
vs3 n3 0 {vddl*b3}
vs2 n2 0 {vddl*b2}
vs1 n1 0 {vddl*b1}
vs0 n0 0 {vddl*b0}
rs4 n4 s4 1k
rs3 n3 s3 1k
rs2 n2 s2 1k
rs1 n1 s1 1k
rs0 n0 s0 1k
xtrim ap an s4 s3 s2 s1 s0 isk vbn vcc 0 skew_trim

* both samplers as the load, channel b with the clock lines crossed
iigta vcc igta dc 250u
ihca vhca 0 dc 1m
vbma bma vcc dc -0.16
rbpa bma bpa 80
rbna bma bna 80
xsefa bpa bna hpa hna ckt ckh igta vhca vcc 0 sef
chpa hpa 0 30f
chna hna 0 30f

iigtb vcc igtb dc 250u
ihcb vhcb 0 dc 1m
vbmb bmb vcc dc -0.16
rbpb bmb bpb 80
rbnb bmb bnb 80
xsefb bpb bnb hpb hnb ckh ckt igtb vhcb vcc 0 sef
chpb hpb 0 30f
chnb hnb 0 30f

.control
set num_threads=1
save v(ckt) v(ckh)
set swing_all = 1
set edge_all = 0
set missing = 0

* codes 10000, 00000 and 11111 in one session, so a mismatch draw is kept
foreach code 16 0 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 0.1p 1.3n 0 0.2p

  let vd = v(ckt) - v(ckh)
  let period = 1/20g
  let first = 1.0n
  let swing = $swing_all
  let edge = $edge_all
  let total = 0
  let lost = $missing
  let k = 0
  while k < 5
    let t1 = first + k*period
    let t2 = t1 + period

    * a failed crossing keeps its old value, so each starts at zero and is checked
    let down = 0
    let up = 0
    let r20 = 0
    let r80 = 0
    let f80 = 0
    let f20 = 0
    meas tran hi max vd from=$&t1 to=$&t2
    meas tran lo min vd from=$&t1 to=$&t2
    let pp = hi - lo
    let low20 = lo + 0.2*pp
    let high80 = lo + 0.8*pp

    * channel a holds at the falling crossing, channel b at the next rising one
    meas tran down when vd=0 fall=1 td=$&t1
    meas tran up when vd=0 rise=1 td=$&down
    let total = total + up - down

    meas tran r20 when vd=$&low20 rise=1 td=$&t1
    meas tran r80 when vd=$&high80 rise=1 td=$&r20
    meas tran f80 when vd=$&high80 fall=1 td=$&t1
    meas tran f20 when vd=$&low20 fall=1 td=$&f80
    let found = (down gt t1) * (up gt down) * (r20 gt t1) * (r80 gt r20) * (f80 gt t1) * (f20 gt f80)
    if found = 0
      let lost = lost + 1
    end

    if pp < swing
      let swing = pp
    end
    if r80 - r20 > edge
      let edge = r80 - r20
    end
    if f20 - f80 > edge
      let edge = f20 - f80
    end
    let k = k + 1
  end
  let departure = 1e12*(total/5 - period/2)
  set departure_$code = "$&departure"
  set swing_all = "$&swing"
  set edge_all = "$&edge"
  set missing = "$&lost"
end

if $missing gt 0
  echo "error: $missing clock periods without all their crossings"
  quit 1
end

let spacing_zero_ps = $departure_16
let skew_low_ps = $departure_0
let skew_high_ps = $departure_31
let skew_lsb_ps = (skew_high_ps - skew_low_ps)/31
let swing_mv = 1000*$swing_all
let edge_ps = 1e12*$edge_all
print spacing_zero_ps skew_lsb_ps skew_low_ps skew_high_ps swing_mv edge_ps
.endc
.end
