# the VGA half of designs/linear_driver.toml as a screen candidate: M1 and M2 as drawn, the code currents
# and M1's overdrive from the chain's schematic operating point at tt, the load's 41 squares

[vga]
current_top_ma = 1.84
current_bottom_ma = 0.91
m1_w_um = 118.2
m1_l_um = 0.13
m2_w_um = 50
m2_l_um = 0.13
m1_overdrive_v = 0.15
load_squares = 41
