* an rc extraction whose third capacitor lost its value
.subckt pair gp gn outp outn vss
Cw0 gp vss 10f
Cw1 gn vss 10f
Cw2 gp__a_1t0 outn
Cw3 outp vss 40f
.ends pair
