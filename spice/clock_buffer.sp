.subckt clock_buffer clkp clkn ckt ckh vbn vcc gnd

* termination, centre tap at 0.8 vcc
* a divider rather than an npn sink, because a sink under the tap would see 1.8 V at 2.75 V
xrtp clkp cm gnd rppd w=10u l=1.79u b=0
xrtn clkn cm gnd rppd w=10u l=1.79u b=0
xrcu vcc cm gnd rppd w=1u l=7.56u b=0
xrcd cm gnd gnd rppd w=1u l=30.6u b=0
xccm cm gnd cap_cmim w=20u l=20u

* limiting pair, ap is high while clkp > clkn
* 70 ohm loads at 3.5 mA, shared 15 ohm sets the 0.05 V drop of the high level
* 0.25 V of swing rather than 0.4 V: the switch tail node dips by half the swing at each
* crossing, and recharging it drew peaks of i_t1 near twice the mean out of b
xq1 an clkp te gnd npn13G2 Nx=3
xq2 ap clkn te gnd npn13G2 Nx=3
xrlp ct ap gnd rppd w=4u l=0.99u b=0
xrln ct an gnd rppd w=4u l=0.99u b=0
xrct vcc ct gnd rppd w=12u l=0.6u b=0

* pair tail, kept at Nx=3 because tail capacitance on te deepens the low level and skews duty
xq5 te vbn t5 gnd npn13G2 Nx=3
xr5 t5 gnd gnd rppd w=7u l=3.3u b=0

* followers, 2.9 mA each for the falling edge into two switch bases
xq3 vcc ap ckt gnd npn13G2 Nx=4
xq4 vcc an ckh gnd npn13G2 Nx=4
xq6 ckt vbn t6 gnd npn13G2 Nx=6
xr6 t6 gnd gnd rppd w=6u l=3.6u b=0
xq7 ckh vbn t7 gnd npn13G2 Nx=6
xr7 t7 gnd gnd rppd w=6u l=3.6u b=0

.ends clock_buffer
