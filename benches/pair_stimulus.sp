* powerup=1 ramps the supply from 0 V over tramp with every signal still until tsignal
.param powerup=0 tramp=1u tsignal=0
.param fclk=20g fin={20g*13/64} ain=0.1 aclk=0.2
* codes: each channel's cclk trim (ta, tb), skew (k, 10000 is zero), gains (ga, gb, 1000 is zero)
.param ta3=1 ta2=0 ta1=0 ta0=0 tb3=1 tb2=0 tb1=0 tb0=0
.param k4=1 k3=0 k2=0 k1=0 k0=0
.param ga3=1 ga2=0 ga1=0 ga0=0 gb3=1 gb2=0 gb1=0 gb0=0
* iref reaches full value exactly as vcc passes 1.5 V, the latest that the ports allow
.param tiref={tramp*1.5/vdd}

vvcc vcc 0 pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
iref vcc iref pwl(0 {100u*(1-powerup)} {tiref} {100u*(1-powerup)} {tiref+10n} 100u)
rirefsrc vcc iref 1meg

* each coupling capacitor starts with the voltage that the running sine leaves on it at t = 0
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

* static pins from the vddl logic level through 1 kohm, ramping with the supply
vta3 ta3 0 pwl(0 {ta3*vddl*(1-powerup)} {tramp} {ta3*vddl})
rta3 ta3 trim_a3 1k
vta2 ta2 0 pwl(0 {ta2*vddl*(1-powerup)} {tramp} {ta2*vddl})
rta2 ta2 trim_a2 1k
vta1 ta1 0 pwl(0 {ta1*vddl*(1-powerup)} {tramp} {ta1*vddl})
rta1 ta1 trim_a1 1k
vta0 ta0 0 pwl(0 {ta0*vddl*(1-powerup)} {tramp} {ta0*vddl})
rta0 ta0 trim_a0 1k
vtb3 tb3 0 pwl(0 {tb3*vddl*(1-powerup)} {tramp} {tb3*vddl})
rtb3 tb3 trim_b3 1k
vtb2 tb2 0 pwl(0 {tb2*vddl*(1-powerup)} {tramp} {tb2*vddl})
rtb2 tb2 trim_b2 1k
vtb1 tb1 0 pwl(0 {tb1*vddl*(1-powerup)} {tramp} {tb1*vddl})
rtb1 tb1 trim_b1 1k
vtb0 tb0 0 pwl(0 {tb0*vddl*(1-powerup)} {tramp} {tb0*vddl})
rtb0 tb0 trim_b0 1k
vk4 k4 0 pwl(0 {k4*vddl*(1-powerup)} {tramp} {k4*vddl})
rk4 k4 skew4 1k
vk3 k3 0 pwl(0 {k3*vddl*(1-powerup)} {tramp} {k3*vddl})
rk3 k3 skew3 1k
vk2 k2 0 pwl(0 {k2*vddl*(1-powerup)} {tramp} {k2*vddl})
rk2 k2 skew2 1k
vk1 k1 0 pwl(0 {k1*vddl*(1-powerup)} {tramp} {k1*vddl})
rk1 k1 skew1 1k
vk0 k0 0 pwl(0 {k0*vddl*(1-powerup)} {tramp} {k0*vddl})
rk0 k0 skew0 1k
vga3 ga3 0 pwl(0 {ga3*vddl*(1-powerup)} {tramp} {ga3*vddl})
rga3 ga3 gain_a3 1k
vga2 ga2 0 pwl(0 {ga2*vddl*(1-powerup)} {tramp} {ga2*vddl})
rga2 ga2 gain_a2 1k
vga1 ga1 0 pwl(0 {ga1*vddl*(1-powerup)} {tramp} {ga1*vddl})
rga1 ga1 gain_a1 1k
vga0 ga0 0 pwl(0 {ga0*vddl*(1-powerup)} {tramp} {ga0*vddl})
rga0 ga0 gain_a0 1k
vgb3 gb3 0 pwl(0 {gb3*vddl*(1-powerup)} {tramp} {gb3*vddl})
rgb3 gb3 gain_b3 1k
vgb2 gb2 0 pwl(0 {gb2*vddl*(1-powerup)} {tramp} {gb2*vddl})
rgb2 gb2 gain_b2 1k
vgb1 gb1 0 pwl(0 {gb1*vddl*(1-powerup)} {tramp} {gb1*vddl})
rgb1 gb1 gain_b1 1k
vgb0 gb0 0 pwl(0 {gb0*vddl*(1-powerup)} {tramp} {gb0*vddl})
rgb0 gb0 gain_b0 1k

* each channel's adc termination at the end of its line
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

* the bias loop's operating point is found more reliably from near its answer
.nodeset v(xdut.vbn)=1.35 v(xdut.xbias.m0d)=0.42 v(iref)=1.45

* 1 Gohm from every node to ground, as in the single macro's benches
.options rshunt=1e9
