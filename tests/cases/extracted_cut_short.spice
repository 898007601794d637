* main_driver, reduced extraction with a capacitor line cut short
.subckt main_driver inp inn outp outn ibias vss
X0 outp__a gp vss vss sg13_lv_nmos w=6.75u l=0.13u
Rw0 inp inp__l 0.04
C0 gp__a gn__b 2e-15
C1 gp vss 10f
C2 gp__a gp 5e-15
C3 gn__b vss
C4 outp__x vss 20e-15
C5 outn__y outp__x 1e-15
C6 outn__y vss 30e-15
C7 inp__l vss 7e-15
C8 inn__l inp__l 0.5e-15
C9 inn vss 6e-15
C10 ibias__q vss 3e-15
C11 ibias__q net_1 0.25e-15
C12 gpx__a vss 100f
Rfloat0 net_1 0 1e15
.ends main_driver
