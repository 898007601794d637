* area_two_level.sp with the gate count of xpu left out

.subckt pair a b vss
xn a b vss vss sg13_lv_nmos w=4u l=0.5u ng=2
xr a b vss rppd w=1u l=10u b=0
.ends pair

.subckt spare a b
xc a b cap_cmim w=50u l=50u
.ends spare

.subckt top in out vdd vss
xp1 in out vss pair
xp2 out in vss pair
xc in out cap_cmim
+ w=10u l=20u
xload vdd out vss rsil w=2u l=30u b=0
xpu vdd in vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends top
