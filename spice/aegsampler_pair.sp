.subckt aegsampler_pair inp inn clkp clkn outp_a outn_a outp_b outn_b iref
+ trim_a3 trim_a2 trim_a1 trim_a0 trim_b3 trim_b2 trim_b1 trim_b0
+ skew4 skew3 skew2 skew1 skew0 gain_a3 gain_a2 gain_a1 gain_a0 gain_b3 gain_b2 gain_b1 gain_b0
+ vcc gnd

xbias iref vbn vbp igd_a igt_a vhc vcc gnd mirror_bank
xpbias vbn vbp igt_b igd_b vhc isk vcc gnd pair_bias

xtia inp inn tp tn tn tp vbp vcc gnd tia

xgaina vbp vbn gain_a3 gain_a2 gain_a1 gain_a0 vga vcc gnd gain_trim
xfia tp tn bpa bna vga vcc gnd follower_inverter
xsefa bpa bna hpa hna ckt ckh igt_a vhc vcc gnd sef
xcclka bpa bna hpa hna trim_a0 trim_a1 trim_a2 trim_a3 vbn gnd cclk_bank
xdrva hpa hna outp_a outn_a igd_a vhc gnd driver

* channel b takes the clock lines the other way round, so it holds while channel a tracks
xgainb vbp vbn gain_b3 gain_b2 gain_b1 gain_b0 vgb vcc gnd gain_trim
xfib tp tn bpb bnb vgb vcc gnd follower_inverter
xsefb bpb bnb hpb hnb ckh ckt igt_b vhc vcc gnd sef
xcclkb bpb bnb hpb hnb trim_b0 trim_b1 trim_b2 trim_b3 vbn gnd cclk_bank
xdrvb hpb hnb outp_b outn_b igd_b vhc gnd driver

xclk clkp clkn ckt ckh ap an vbn vcc gnd clock_buffer_pair
xskew ap an skew4 skew3 skew2 skew1 skew0 isk vbn vcc gnd skew_trim

.ends aegsampler_pair
