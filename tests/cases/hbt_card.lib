* npn13G2 card for the model card reader: rcx + rci is 80/Nx ohm at hbt_case
.subckt npn13G2 c b e bn
.param Nx=1 k=2
+ share = 0.5
Qcase c b e s1 npn_case m=1
.model npn_case npn
+ level = 9
+ rcx = '10*(4/Nx)**1*vbic_rcx'
+ rci = {k*share*5000m*(4/Nx)^1}
+ tf = '1p*((temper+273)/300)'
Rsub s1 bn R = 300
.ends npn13G2

.subckt npn13G2_5t c b e bn t
.param Nx=1
Qcase c b e s1 t npn_other
.model npn_other npn
+ rcx = 1 rci = 1
.ends npn13G2_5t
