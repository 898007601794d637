# the plan's earlier half of the VGA: 0.55 V of load drop at tt with M1 and M2 at 0.3 to 0.4 V
# of overdrive

[vga]
current_top_ma = 2.0
current_bottom_ma = 1.1
m1_w_um = 19.5
m1_l_um = 0.13
m2_w_um = 26.5
m2_l_um = 0.13
m1_overdrive_v = 0.4
load_squares = 37.6
