# well-formed device table whose threshold is text
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
temp = 27.0

[[mos]]
corner = "tt"
device = "sg13_lv_nmos"
l_um = 0.13
vth_v = "0.42 V"
beta_a_per_v2 = 0.000192659
gds_per_a = 0.539719
cgg_f_per_um = 3.64588e-16
cgsol_f_per_um = 6.30444e-16
cgdol_f_per_um = 6.02868e-16
cjd_f_per_um = 3.26029e-16

[[sizing]]
corner = "tt"
overdrive_v = 0.15
gm_over_id_per_v = 10.3283
id_a_per_um = 2.21405e-05

[[resistor]]
corner = "tt"
resistor = "rsil"
sheet_ohm = 7.31274
head_ohm = 9.0

[[cmim]]
corner = "tt"
area_f_per_um2 = 1.5e-15
perimeter_f_per_um = 4e-17
