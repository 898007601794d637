# the planned half of the VGA: 0.44 V of load drop at tt, M1 and M2 near 0.15 V of overdrive,
# M1 carrying 95 % of its saturation current at the top code

[vga]
current_top_ma = 2.0
current_bottom_ma = 1.1
m1_w_um = 118.2
m1_l_um = 0.13
m2_w_um = 90.3
m2_l_um = 0.13
m1_overdrive_v = 0.15
load_squares = 30.08
