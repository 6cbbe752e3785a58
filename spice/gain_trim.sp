.subckt gain_trim vbp vbn g3 g2 g1 g0 vline vcc gnd

* the channel's own tail line: its inverter tails copy the diode below at five times its
* current, and one step of 10.8 uA (2.2 % of the line) moves the channel's held gain by
* about 0.45 %, more than a 0.3 % step, because one of the five mismatch samples at typical put
* the channels 4.9 % apart at the zero codes

* ptat share from the tia's line, 0.47 mA less 8 steps, so that at code 1000 the inverter's
* tails carry the single macro's 5 mA; at code 1111 a 0.5 mA line left the tails 0.196 V of
* intrinsic vce at 2.25 V and 105 C, and this one leaves 0.237 V
* 700 ohm in its collector keeps it under 1.3 V of vce at 2.75 V
xqc cc vbp ec gnd npn13G2 Nx=1
xrc ec gnd gnd rppd w=2u l=9.56u b=0
xrcc pin cc gnd rppd w=2u l=5.4u b=0

* steps from the constant line, added at the turn-around's input so that the gain rises with
* the code; each unit's resistor is sized for its own vbe at its current
* the switches sit under the resistors, where the node rests near 0 V on and below 0.6 V off
xq0 pin vbn e0 gnd npn13G2 Nx=1
xr0 e0 s0 gnd rppd w=0.5u l=102u b=0
xs0 s0 g0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xq1 pin vbn e1 gnd npn13G2 Nx=1
xr1 e1 s1 gnd rppd w=1u l=98.5u b=0
xs1 s1 g1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xq2 pin vbn e2 gnd npn13G2 Nx=1
xr2 e2 s2 gnd rppd w=1u l=47.7u b=0
xs2 s2 g2 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xq3 pin vbn e3 gnd npn13G2 Nx=1
xr3 e3 s3 gnd rppd w=2u l=45.9u b=0
xs3 s3 g3 gnd gnd sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u

* turn-around, hv so that the full supply never stresses it
xpin pin pin vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u
xpout vline pin vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u

* line diode, as the mirror bank's own
xqd vline vline ed gnd npn13G2 Nx=1
xrd ed gnd gnd rppd w=2u l=7.2u b=0
xcd vline gnd cap_cmim w=10u l=10u

.ends gain_trim
