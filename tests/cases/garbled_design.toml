[main_driver]
finger_w_um = 4.8
l_um = 0.13
fingers_per_group = [18
