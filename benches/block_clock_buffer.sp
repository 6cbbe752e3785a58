clock_buffer alone, differential swing, edges and duty at ckt and ckh into both switch pairs
.include $ROOT/spice/sef.sp
.param fclk=20g aclk=0.2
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

xdut clkp clkn ckt ckh vbn vcc 0 clock_buffer

* the sampler as the load, the whole sef biased as in its own bench
iigt vcc igt dc 250u
ihc vhc 0 dc 1m
vbm bm vcc dc -0.16
rbp bm bp 80
rbn bm bn 80
xsef bp bn hp hn ckt ckh igt vhc vcc 0 sef
chp hp 0 30f
chn hn 0 30f

.control
set num_threads=1
save v(ckt) v(ckh)
tran 0.1p 1.3n 0 0.2p
let vd = v(ckt) - v(ckh)
let period = 1/20g
let first = 1.0n
let swing = 1
let edge = 0
let duty = 50
let k = 0
let lost = 0
while k < 5
  let t1 = first + k*period
  let t2 = t1 + period

  * a failed crossing keeps its old value, so each starts at zero and is checked
  let up = 0
  let down = 0
  let next = 0
  let r20 = 0
  let r80 = 0
  let f80 = 0
  let f20 = 0
  meas tran hi max vd from=$&t1 to=$&t2
  meas tran lo min vd from=$&t1 to=$&t2
  let pp = hi - lo
  let low20 = lo + 0.2*pp
  let high80 = lo + 0.8*pp
  meas tran up when vd=0 rise=1 td=$&t1
  meas tran down when vd=0 fall=1 td=$&up
  meas tran next when vd=0 rise=1 td=$&down
  meas tran r20 when vd=$&low20 rise=1 td=$&t1
  meas tran r80 when vd=$&high80 rise=1 td=$&r20
  meas tran f80 when vd=$&high80 fall=1 td=$&t1
  meas tran f20 when vd=$&low20 fall=1 td=$&f80
  let found = (up gt t1) * (down gt up) * (next gt down) * (r20 gt t1) * (r80 gt r20) * (f80 gt t1) * (f20 gt f80)
  if found = 0
    let lost = lost + 1
  end
  let share = 100*(down - up)/(next - up)
  if pp < swing
    let swing = pp
  end
  if r80 - r20 > edge
    let edge = r80 - r20
  end
  if f20 - f80 > edge
    let edge = f20 - f80
  end
  if abs(share - 50) > abs(duty - 50)
    let duty = share
  end
  let k = k + 1
end
if lost gt 0
  echo "error: clock periods without all their crossings"
  quit 1
end
let swing_mv = 1000*swing
let edge_ps = 1e12*edge
let duty_pct = duty
print swing_mv edge_ps duty_pct
.endc
.end
