# the sizing on which ngspice's direct Newton step found a false operating point at ff and 0 C
# (gate near -5e14 V, 24 mA) before the benches set noopiter

[main_driver]
finger_w_um = 4.8
l_um = 0.13
fingers_per_group = 18
groups_per_side = 2
replica_fingers = 1
replica_finger_w_um = 4.8
ibias_ua = 170
drain_current_ma = 6.5
dummy_fingers = 1
cc_w_um = 30
cc_l_um = 30
rb_w_um = 0.5
rb_l_um = 36
cn_w_um = 14
cn_l_um = 14
