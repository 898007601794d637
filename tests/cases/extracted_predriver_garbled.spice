* predriver, reduced extraction with a capacitor line that lost its value
.subckt predriver inp inn outp outn vb4 vdd vss
X0 vdd g3p outp__b vss sg13_lv_nmos w=6u l=0.13u
C0 inp__l vss 10f
C1 inn__l inp__l 2.7f
C2 inn vss 10f
C3 g3p__a vss 7f
C4 g3n__a g3p__a 1.8f
C5 g3n vss
C6 outp__b vss 33f
C7 outp__b vdd 20.5f
C8 outn__b vss 33f
C9 outn__b vdd 20.5f
.ends predriver
