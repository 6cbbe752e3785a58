* synthetic top of two blocks for tests/test_wires.py
.subckt wires_amp inp outp outn fb vcc gnd
xq outn inp e gnd npn13G2 Nx=1
r1 vcc outp 1k
r2 vcc outn 1k
r3 outp fb 100
r4 e gnd 200
.ends wires_amp

.subckt wires_load a b ya yb vcc gnd
xa ya a k gnd npn13G2 Nx=1
xb yb b k gnd npn13G2 Nx=1
r1 k gnd 200
.ends wires_load

.subckt wires_top in outp outn vcc gnd
xamp in tp tn tp vcc gnd wires_amp
xld tp tn outp outn vcc gnd wires_load
.ends wires_top
