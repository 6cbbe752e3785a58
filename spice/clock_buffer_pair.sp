.subckt clock_buffer_pair clkp clkn ckt ckh ap an vbn vcc gnd

* termination, centre tap at 0.8 vcc
* a divider rather than an npn sink, because a sink under the tap would see 1.8 V at 2.75 V
xrtp clkp cm gnd rppd w=10u l=1.79u b=0
xrtn clkn cm gnd rppd w=10u l=1.79u b=0
xrcu vcc cm gnd rppd w=1u l=7.56u b=0
xrcd cm gnd gnd rppd w=1u l=30.6u b=0
xccm cm gnd cap_cmim w=20u l=20u

* limiting pair, ap is high while clkp > clkn
* 70 ohm loads at 3.5 mA as in the single buffer
* the shared resistor is about 3.5 ohm, a quarter of the single buffer's, because the skew
* trim's 0.96 mA at code 10000 also flows through it and drops 34 mV in each load; the high
* level then stays 0.05 V below vcc
xq1 an clkp te gnd npn13G2 Nx=3
xq2 ap clkn te gnd npn13G2 Nx=3
xrlp ct ap gnd rppd w=4u l=0.99u b=0
xrln ct an gnd rppd w=4u l=0.99u b=0
xrct vcc ct gnd rppd w=52u l=0.6u b=0

* pair tail, Nx=3 as in the single buffer, because more capacitance on te skews the duty
xq5 te vbn t5 gnd npn13G2 Nx=3
xr5 t5 gnd gnd rppd w=7u l=3.3u b=0

* followers, each drives one switch pair of each channel, so both edges of a channel
* come from one follower
* 5.8 mA each, twice the single buffer's, for the falling edge into four switch bases
* Nx=6 keeps the emitters near 1 mA, and adds less base capacitance on ap than Nx=8
xq3 vcc ap ckt gnd npn13G2 Nx=6
xq4 vcc an ckh gnd npn13G2 Nx=6

* follower tails, 0.5 V across 86 ohm, Nx=12 for 0.5 mA per emitter like the other tails on vbn
xq6 ckt vbn t6 gnd npn13G2 Nx=12
xr6 t6 gnd gnd rppd w=12u l=3.6u b=0
xq7 ckh vbn t7 gnd npn13G2 Nx=12
xr7 t7 gnd gnd rppd w=12u l=3.6u b=0

.ends clock_buffer_pair
