.subckt aegsampler inp inn clkp clkn outp outn iref trim3 trim2 trim1 trim0 vcc gnd

xbias iref vbn vbp igd igt vhc vcc gnd mirror_bank
xtia inp inn tp tn tn tp vbp vcc gnd tia
xfi tp tn bp bn vbp vcc gnd follower_inverter
xsef bp bn hp hn ckt ckh igt vhc vcc gnd sef
xcclk bp bn hp hn trim0 trim1 trim2 trim3 vbn gnd cclk_bank
xclk clkp clkn ckt ckh vbn vcc gnd clock_buffer
xdrv hp hn outp outn igd vhc gnd driver

.ends aegsampler
