.subckt sef bp bn hp hn ckt ckh igt vhc vcc gnd

* hold followers, three emitters keep cbe near 7.4 fF at 1.5 mA each
xq1p vcc bp hp gnd npn13G2 Nx=3
xq1n vcc bn hn gnd npn13G2 Nx=3

* hold capacitors, 63 fF drawn for about 130 fF with the driver, switch and about 21 fF of
* drawn wire on h
* the series rppd, about 4.5 ohm, damps the follower's inductive output against c_h
xrdp hp hdp gnd rppd w=40u l=0.5u b=0
xchp hdp gnd cap_cmim w=6.5u l=6.5u
xrdn hn hdn gnd rppd w=40u l=0.5u b=0
xchn hdn gnd cap_cmim w=6.5u l=6.5u

* switch pairs, track device on h and hold device on the hold cascode
xq4p hp ckt ep gnd npn13G2 Nx=4
xq3p yp ckh ep gnd npn13G2 Nx=4
xq4n hn ckt en gnd npn13G2 Nx=4
xq3n yn ckh en gnd npn13G2 Nx=4

* hold cascodes, the hold current reaches b without passing the inverter
* base a fixed 0.33 V below vcc: q3 and the cascode share what is left between b in hold
* and the switch emitters, and a supply ratio would starve q3 at 2.75 V
xq5p bp vhc yp gnd npn13G2 Nx=3
xq5n bn vhc yn gnd npn13G2 Nx=3

* standing current, about 0.15 mA, keeps y from floating up while q3 is off
xrsp yp gnd gnd rppd w=1u l=31u b=0
xrsn yn gnd gnd rppd w=1u l=31u b=0

* cascode base, 1 mA of the mirror bank's sink through 330 ohm from vcc
* bypassed for the clock-rate base current
xrhu vcc vhc gnd rppd w=4u l=5.05u b=0
xchc vhc gnd cap_cmim w=26u l=26u

* tail diode, one 50 um finger fed 0.25 mA by the mirror bank, beside the tails
* an lv mirror only holds its ratio between fingers of one width, and a 15 mV ground
* difference at this gm/id would move i_t1 by about 16 %
xmt igt igt gnd gnd sg13_lv_nmos w=50u l=1u ng=1 ad=14.5p as=14.5p pd=100.6u ps=100.6u
xct igt gnd cap_cmim w=10u l=10u

* i_t1 = 4.5 mA per side, 18 times the diode, 0.29 V across 65 ohm of rl
xmtp ep igt gnd gnd sg13_lv_nmos w=900u l=1u ng=18 ad=171p as=186p pd=906.84u ps=1007.44u
xmtn en igt gnd gnd sg13_lv_nmos w=900u l=1u ng=18 ad=171p as=186p pd=906.84u ps=1007.44u

.ends sef
