.subckt pair_bias vbn vbp igt igd ihc isk vcc gnd

* currents for channel b and the skew trim, copied from the mirror bank's two npn lines and
* turned around, so that each lv diode still sits beside its own copies
* 600 ohm in each collector keeps the copies under 1.3 V of vce at 2.75 V; without it the ptat
* copy reached 1.58 V at slow, -40 C
xqn cn vbn en gnd npn13G2 Nx=1
xrn en gnd gnd rppd w=2u l=7.2u b=0
xrcn pn cn gnd rppd w=2u l=4.6u b=0
xqp cp vbp ep gnd npn13G2 Nx=1
xrp ep gnd gnd rppd w=2u l=7.2u b=0
xrcp pp cp gnd rppd w=2u l=4.6u b=0
xpn pn pn vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u
xpp pp pp vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u

* 0.25 mA for channel b's sampler diode
xpt igt pn vcc vcc sg13_hv_pmos w=200u l=1u ng=20 ad=58p as=58p pd=412u ps=412u

* 0.3 mA for channel b's driver diode, half from each line as for channel a
xpdn igd pn vcc vcc sg13_hv_pmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=247u ps=247u
xpdp igd pp vcc vcc sg13_hv_pmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=247u ps=247u

* 30 uA for the skew trim's diode
xps isk pn vcc vcc sg13_hv_pmos w=24u l=1u ng=3 ad=6.96p as=6.96p pd=52u ps=52u

* the second 1 mA of the shared hold-cascode base line, whose two 330 ohm resistors sit in
* the two samplers
* a diode-connected npn drops one vbe, so the sink keeps 0.5 V of vce at 2.25 V, -40 C and
* under 1.2 V at 2.75 V; an hv nmos diode dropped too much and saturated the sink at 2.25 V
xqh hx vbn eh gnd npn13G2 Nx=2
xrh eh gnd gnd rppd w=4u l=7.2u b=0
xqhd ihc ihc hx gnd npn13G2 Nx=2

.ends pair_bias
