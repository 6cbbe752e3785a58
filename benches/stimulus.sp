* powerup=1 ramps the supply from 0 V over tramp with every signal still until tsignal
.param powerup=0 tramp=1u tsignal=0
.param fclk=20g fin={20g*13/64} ain=0.1 aclk=0.2
.param b3=1 b2=0 b1=0 b0=0
* iref reaches full value exactly as vcc passes 1.5 V, the latest that the ports allow
.param tiref={tramp*1.5/vdd}

vvcc vcc 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
iref vcc iref pwl(0 {100u*(1-powerup)} {tiref} {100u*(1-powerup)} {tiref+10n} 100u)
rirefsrc vcc iref 1meg

* each coupling capacitor starts with the voltage that the running sine leaves on it at
* t = 0, so that the record carries no offset decaying over its 2 ns time constant: a step
* of that voltage in series, at the first step, for 100 ohm of loop against 20 pF
.func steady(f) {100/(2*3.14159265*f*20e-12)/(10000+(1/(2*3.14159265*f*20e-12))**2)}

* input, 2 x 50 ohm, 400 mVpp open-circuit differential
vsp sp 0 dc 0 sin(0 {ain} {fin} {tsignal})
vsn sn 0 dc 0 sin(0 {-ain} {fin} {tsignal})
rsp sp sp1 50
rsn sn sn1 50
vsp0 sp1 sp2 pwl(0 {ain*steady(fin)*(1-powerup)} 0.1p 0)
vsn0 sn1 sn2 pwl(0 {-ain*steady(fin)*(1-powerup)} 0.1p 0)
ccp sp2 inp 20p
ccn sn2 inn 20p

* clock, 800 mVpp open-circuit differential for 400 mVpp at the pins
vkp kp 0 dc 0 sin(0 {aclk} {fclk} {tsignal})
vkn kn 0 dc 0 sin(0 {-aclk} {fclk} {tsignal})
rkp kp kp1 50
rkn kn kn1 50
vkp0 kp1 kp2 pwl(0 {aclk*steady(fclk)*(1-powerup)} 0.1p 0)
vkn0 kn1 kn2 pwl(0 {-aclk*steady(fclk)*(1-powerup)} 0.1p 0)
ckp kp2 clkp 20p
ckn kn2 clkn 20p

* trim pins from the vddl logic level, which ramps with the supply
vt3 t3 0 pwl(0 {b3*vddl*(1-powerup)} {tramp} {b3*vddl})
vt2 t2 0 pwl(0 {b2*vddl*(1-powerup)} {tramp} {b2*vddl})
vt1 t1 0 pwl(0 {b1*vddl*(1-powerup)} {tramp} {b1*vddl})
vt0 t0 0 pwl(0 {b0*vddl*(1-powerup)} {tramp} {b0*vddl})
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* adc termination at the end of its line
rlp outp vcc 50
rln outn vcc 50
clp outp 0 50f
cln outn 0 50f

xdut inp inn clkp clkn outp outn iref trim3 trim2 trim1 trim0 vcc 0 aegsampler

* the bias loop's operating point is found more reliably from near its answer
.nodeset v(xdut.vbn)=1.35 v(xdut.xbias.m0d)=0.42 v(iref)=1.45

* 1 Gohm from every node to ground: without it the operating point of some supply and
* temperature ends fell back to a transient that stalled in the npn reference
.options rshunt=1e9
