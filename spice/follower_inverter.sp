.subckt follower_inverter inp inn bp bn vbn vcc gnd

* inverter pair, 0.83 mA per emitter, collectors straight on b
* three emitters so that the hbt corners' extrinsic emitter resistance is a smaller share of
* the degeneration
* no cascode: with the hold current taken from b by the sampler's own cascode, the pair sees
* about vbe + 0.2 V of vce in both phases, and a cascode on vcc would saturate in hold when hot
* the device under inp drives bn, so bp is in phase with inp
xqa bn inp ea gnd npn13G2 Nx=3
xqb bp inn eb gnd npn13G2 Nx=3

* degeneration between the emitters, for 0 dB into rl
xre ea eb gnd rppd w=3u l=0.62u b=0

* peaking, about 78 fF across the degeneration (two 5 um mims, one each way, so both
* emitters carry one bottom plate): a zero near 30 GHz against the pole of rl on b,
* which carries the cclk bank twice; 20 GHz at slow, 105 C needs it. b's step in hold
* comes from the hold current, not through the pair, so that step is not peaked
xcpa ea eb cap_cmim w=5u l=5u
xcpb eb ea cap_cmim w=5u l=5u

* tails, 2.5 mA per side at 27 C, on the near-ptat line
xta ea vbn ta gnd npn13G2 Nx=4
xrta ta gnd gnd rppd w=5u l=3.362u b=0
xtb eb vbn tb gnd npn13G2 Nx=4
xrtb tb gnd gnd rppd w=5u l=3.362u b=0

* loads, 65 ohm: 2.5 mA of tail drops 0.16 V, three times the 50 mV peak swing, to leave
* the pair room in hold, and 4.5 mA of i_t1 pulls b down a further 0.29 V
* 65 rather than 100 ohm because the cclk bank counts twice at b in track and the trimmed
* code sits at the null; 0.29 V still leaves q1 cut off in hold at fast, 105 C
* 8 um wide for 22 head contacts at 0.3 mA each, because rl carries the hold current as well
xrla vcc bn gnd rppd w=8u l=1.865u b=0
xrlb vcc bp gnd rppd w=8u l=1.865u b=0

.ends follower_inverter
