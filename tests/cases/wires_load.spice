* wires_load, extracted by Magic
.subckt wires_load a b ya yb vcc gnd
Xa ya a k gnd npn13g2 nx=1
Xb yb b k gnd npn13g2 nx=1
C0 a gnd 1e-15
C1 a k 5e-16
C2 b gnd 1e-15
C3 ya gnd 1e-15
C4 yb gnd 1e-15
C5 ya yb 1e-16
C6 k gnd 2e-15
.ends wires_load
