* wires_top, extracted by Magic: the two blocks and their wires, with the capacitors
* between each pair of nets merged into one
.subckt wires_top in outp outn vcc gnd
Xxamp_q tn in xamp_e gnd npn13g2 nx=1
Xxld_a outp tp xld_k gnd npn13g2 nx=1
Xxld_b outn tn xld_k gnd npn13g2 nx=1
C0 tp gnd 7e-15
C1 tp tn 1.5e-15
C2 tp xamp_e 1e-15
C3 tp xld_k 5e-16
C4 tp vcc 7e-16
C5 tn gnd 7e-15
C6 in gnd 2.3e-15
C7 outp gnd 4e-15
C8 outp outn 3e-16
C9 outn gnd 3.5e-15
C10 xamp_e gnd 3e-15
C11 xld_k gnd 2e-15
.ends wires_top
