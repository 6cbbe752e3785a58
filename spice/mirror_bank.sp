.subckt mirror_bank iref vbn vbp igd igt ihc vcc gnd

* iref diodes, one 100 uA unit under an hv level shift
* the shift sets the copy's cascode gate, so the copy's drain sits at the unit's vgs
xm0 m0d m0d gnd gnd sg13_lv_nmos w=20u l=1u ng=4 ad=5.8p as=5.8p pd=42u ps=42u
xm0c iref iref m0d gnd sg13_hv_nmos w=4u l=0.45u ng=2 ad=1.2p as=1.2p pd=10u ps=10u

* five units for the npn reference, the hv cascode keeps the lv copy below 0.7 V
xm1 m1d vgn gnd gnd sg13_lv_nmos w=100u l=1u ng=20 ad=29p as=29p pd=210u ps=210u
xm1c pd0 iref m1d gnd sg13_hv_nmos w=20u l=0.45u ng=10 ad=6p as=6p pd=46u ps=46u

* ten units sunk from the sampler's hold-cascode base resistor, hv cascode on the drain
xm2 m2d vgn gnd gnd sg13_lv_nmos w=200u l=1u ng=40 ad=58p as=58p pd=420u ps=420u
xm2c ihc iref m2d gnd sg13_hv_nmos w=40u l=0.45u ng=20 ad=12p as=12p pd=92u ps=92u

* p-type turn-around, hv so that the full supply never stresses it
xp0 pd0 pd0 vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u
xp1 vbn pd0 vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u

* currents, not gate voltages, go to the lv tails: each block holds its own diode

* 0.25 mA for the sampler's 50 um diode
xp3 igt pd0 vcc vcc sg13_hv_pmos w=200u l=1u ng=20 ad=58p as=58p pd=412u ps=412u

* npn reference, 0.5 mA per emitter over 0.5 V of degeneration
* diode connected, so the tails' base current comes out of it, about 5 % at slow
* a follower helper on vcc would put the full supply across an lv device or, as hv,
* would not fit under 2.25 V
xqr vbn vbn er gnd npn13G2 Nx=1
xrr er gnd gnd rppd w=2u l=7.2u b=0
xcr vbn gnd cap_cmim w=10u l=10u

* near-ptat reference for the signal path's npn tails
* a fixed tail current leaves re = vt/i growing 62 % from -40 to 105 C, and with it the gain
* of every degenerated stage; a widlar pair run from iref sets vt ln(8 x 4) across xrw, so the
* tails follow about t^0.78/r and each stage's re tracks its own resistors
xp4 wa pd0 vcc vcc sg13_hv_pmos w=160u l=1u ng=16 ad=46.4p as=46.4p pd=332u ps=332u
xqwa wa wa gnd gnd npn13G2 Nx=1
xqwb wc wa ew gnd npn13G2 Nx=8
xrw ew gnd gnd rppd w=1u l=6.9u b=0

* cascode on vbn keeps the widlar device under 1.6 V at 2.75 V
xqwc pdp vbn wc gnd npn13G2 Nx=1

* 50 uA turned around ten times into the ptat reference
xpp pdp pdp vcc vcc sg13_hv_pmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=82u ps=82u
xpq vbp pdp vcc vcc sg13_hv_pmos w=400u l=1u ng=40 ad=116p as=116p pd=820u ps=820u
xqp vbp vbp ep gnd npn13G2 Nx=1
xrp ep gnd gnd rppd w=2u l=7.2u b=0
xcp vbp gnd cap_cmim w=10u l=10u

* 0.3 mA for the driver's short-channel diode, half of it from each line
* the driver's share of the hold feedthrough follows its tail current, so a wholly ptat
* driver moved the null with temperature: -32.8 dB at fast, 105 C, 2.75 V with the code that
* nulls at 27 C, against -49.1 dB with half
xp2 igd pd0 vcc vcc sg13_hv_pmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=247u ps=247u
xp2b igd pdp vcc vcc sg13_hv_pmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=247u ps=247u

* gate line filter
xrg m0d vgn gnd rppd w=1u l=4u b=0
xcg vgn gnd cap_cmim w=20u l=20u

.ends mirror_bank
