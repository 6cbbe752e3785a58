.subckt aegsampler inp inn clkp clkn outp outn iref trim3 trim2 trim1 trim0 vcc gnd

xbias iref vbn vgn vgd vgt vhc vcc gnd mirror_bank
xtia inp inn tp tn tn tp vbn vcc gnd tia
xfi tp tn bp bn vbn vcc gnd follower_inverter
xsef bp bn hp hn ckt ckh vgt vhc vcc gnd sef
xcclk bp bn hp hn trim0 trim1 trim2 trim3 vbn gnd cclk_bank
xclk clkp clkn ckt ckh vbn vgn vcc gnd clock_buffer
xdrv hp hn outp outn vgd vcc gnd driver

* estimated wire loads
cwtp tp gnd 5f
cwtn tn gnd 5f
cwbp bp gnd 6f
cwbn bn gnd 6f
cwhp hp gnd 5f
cwhn hn gnd 5f
cwckt ckt gnd 12f
cwckh ckh gnd 12f
cwop outp gnd 8f
cwon outn gnd 8f

.ends aegsampler
