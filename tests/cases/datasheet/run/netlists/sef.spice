* sef, extracted by Magic
.subckt sef a b
.ends
