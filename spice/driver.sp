.subckt driver hp hn outp outn igd vb gnd

* input pair, 0.75 mA per emitter keeps vbe low for the cold hold level
xq1p cp hp ep gnd npn13G2 Nx=8
xq1n cn hn en gnd npn13G2 Nx=8

* degeneration, about 75 ohm for 0 dB into 50 ohm at 6 mA
xre ep en gnd rppd w=4u l=1.07u b=0

* cascodes, outp is the collector of the hn side
* their bases sit on the sampler's hold-cascode base, 0.33 V below vcc, because on vcc the
* 10 mA tails at fast, 105 C, 2.75 V left the cascode 0.18 V of intrinsic vce (six emitters)
xq2p outn vb cp gnd npn13G2 Nx=6
xq2n outp vb cn gnd npn13G2 Nx=6

* tail diode, fed 0.3 mA by the mirror bank; it sits beside the tails so that the ground
* under it is theirs, because a few mV between a diode and its copies moves the copies by
* several percent
xmd igd igd gnd gnd sg13_lv_nmos w=5u l=0.13u ng=2 ad=1.45p as=1.45p pd=11u ps=11u
xcd igd gnd cap_cmim w=10u l=10u

* tails, 6 mA each, 20 times the diode
* h steps about 0.15 V in common mode at every clock edge, and the emitters' capacitance
* takes its charge from the tails: at 4 mA that moved the driver's gain for 15 ps into
* the hold at slow, 105 C, 2.25 V (the signoff run read -28.1 dB of feedthrough there at
* 4 mA and -38.2 dB at 6 mA, core extracted)
* short channel keeps the tail capacitance near 60 fF, so the zero it puts on the
* degeneration sits above 50 GHz and needs no cancelling network at the output
xmp ep igd gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 ad=29p as=29p pd=210u ps=210u
xmn en igd gnd gnd sg13_lv_nmos w=100u l=0.13u ng=40 ad=29p as=29p pd=210u ps=210u

.ends driver
