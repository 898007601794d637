* a hand-made rc extraction in Magic's form, its sums worked by hand in tests/test_extracted.py
.subckt pair gp gn outp outn vss
Rw0 gp gp__a_1t0 2.5
Rw1 gn gn__a_2t0 2.5
X0 outp gp__a_1t0 vss vss sg13_lv_nmos w=6.75u l=0.13u
X1 outn gn__a_2t0 vss vss sg13_lv_nmos w=6.75u l=0.13u
Cw0 gp vss 10f
Cw1 gp__a_1t0 vss 2.5e-15
Cw2 gp__a_1t0 outn__label1xt0 1.5e-15
Cw3 gn__a_2t0 vss 1.2e-14
Cw4 gn outp__label2xn4
+ 1.5f
Cw5 outp vss 40f
Cw6 outp__label2xn4 outn__label1xt0 2f
cw7 outn vss 0.04p
.ends pair
