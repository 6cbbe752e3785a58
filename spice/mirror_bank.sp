.subckt mirror_bank iref vbn vgn vgd vgt ihc vcc gnd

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

* short-channel gate line for the driver tails, 0.3 mA into a 1/20 diode
* short tails keep the capacitance on the driver's emitters near 60 fF
xp2 vgd pd0 vcc vcc sg13_hv_pmos w=240u l=1u ng=24 ad=69.6p as=69.6p pd=494u ps=494u
xmd vgd vgd gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=1.45p as=1.45p pd=11u ps=11u
xcd vgd gnd cap_cmim w=10u l=10u

* gate line for the sampler's hold-current tails, 0.25 mA into one 50 um finger
* the tails are drawn as 50 um fingers, and an lv mirror only holds its ratio between
* fingers of one width: against the 5 um fingers of the iref diode they carried 8.3 mA
xp3 vgt pd0 vcc vcc sg13_hv_pmos w=200u l=1u ng=20 ad=58p as=58p pd=412u ps=412u
xmt vgt vgt gnd gnd sg13_lv_nmos w=50u l=1u ng=1 ad=14.5p as=14.5p pd=100.6u ps=100.6u
xct vgt gnd cap_cmim w=10u l=10u

* npn reference, 0.5 mA per emitter over 0.5 V of degeneration
* diode connected, so the tails' base current comes out of it, about 5 % at slow
* a follower helper on vcc would put the full supply across an lv device or, as hv,
* would not fit under 2.25 V
xqr vbn vbn er gnd npn13G2 Nx=1
xrr er gnd gnd rppd w=2u l=7.2u b=0
xcr vbn gnd cap_cmim w=10u l=10u

* gate line filter
xrg m0d vgn gnd rppd w=1u l=4u b=0
xcg vgn gnd cap_cmim w=20u l=20u

.ends mirror_bank
