* vga, reduced extraction for the estimate's parser tests
.subckt vga inp inn outp outn vb1 vcas vdd vss
X0 d1p__a g1p vss vss sg13_lv_nmos w=3.22u l=0.13u
C0 inp__l vss 15e-15
C1 inn__l inp__l 3.5e-15
C2 inn vss 15f
C3 g1p__a vss 12f
C4 g1n__a g1p__a 2.5f
C5 g1n vss 11.5f
C6 d1p__b vss 37.5f
C7 d1p__b outp__c 32f
C8 d1n__b vss 37f
C9 d1n__b outn__c 32.5f
C10 outp vss 3f
C11 outn vss 3f
C12 vcas vss 6.5f
.ends vga
