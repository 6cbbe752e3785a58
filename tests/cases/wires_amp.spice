* wires_amp, extracted by Magic
.subckt wires_amp inp outp outn fb vcc gnd
Xq outn inp e gnd npn13g2 nx=1
C0 outp gnd 2e-15
C1 outp fb 7e-16
C2 outp e 1e-15
C3 outp outn 3e-16
C4 inp gnd 1.5e-15
C5 e gnd 3e-15
C6 fb vcc 2e-16
C7 outn gnd 2e-15
.ends wires_amp
