* tia
.subckt tia a b
.ends
