# the design point of linear_driver with a neutralising capacitor of the least size the kit allows (about
# 2 fF against 296 fF), so that the grid case keeps the landscape of the driver without neutralisation

[main_driver]
# driver pair M5P/M5N, each side eight groups of 4 fingers (216 um)
finger_w_um = 6.75
l_um = 0.13
fingers_per_group = 4
groups_per_side = 8

# replica M5R, eight narrow fingers (ratio 8)
# ibias sets the drain current at tt, with the replica at a lower drain voltage than the pair
replica_fingers = 8
replica_finger_w_um = 3.375
ibias_ua = 612

# current per side at tt, for which the layout sizes its buses and straps
drain_current_ma = 6.5

# one dummy finger at each end of the row
dummy_fingers = 1

# coupling capacitor, cap_cmim, top plate on the gate
cc_w_um = 38
cc_l_um = 38

# gate bias resistor, rppd, straight
rb_w_um = 0.5
rb_l_um = 36

# neutralising capacitor, cap_cmim from each gate to the opposite output, top plate on the gate
cn_w_um = 1.2
cn_l_um = 1.2

[vga]
# M1 in triode at 0.2 V of overdrive, 20 fingers so that the replica takes 2
m1_finger_w_um = 3.12
m1_fingers = 20
m1_l_um = 0.13
m2_finger_w_um = 2.5
m2_fingers = 30
m2_l_um = 0.13

# rsil load, 40.5 squares, 1.5 um wide for 1.76 mA at the top code
load_w_um = 1.5
load_l_um = 60.75

# input coupling and gate bias
cin_w_um = 40
cin_l_um = 40
rb_w_um = 0.5
rb_l_um = 40
drain_current_ma = 1.95

[predriver]
# M3 follower and M4 sink, 2.31 mA a side at tt
m3_finger_w_um = 6
m3_fingers = 10
m3_l_um = 0.13
m4_finger_w_um = 7.1
m4_fingers = 10
m4_l_um = 0.13

# coupling from the vga, and the follower's gate bias to vdd
cc_w_um = 30
cc_l_um = 30
rb_w_um = 0.5
rb_l_um = 60
drain_current_ma = 2.5

[bias]
# reference sunk from the iref pin, mirrored 1:2 into the pmos reference
iref_ua = 100
l_um = 0.5
nref_finger_w_um = 2
nref_fingers = 4
nmirror_fingers = 2

# pmos units of 13.1 uA at tt, all on the 52 uA reference diode
punit_w_um = 3
pref_units = 4

# gain dac, units of 15.8 uA, 5 always on and 1, 2 and 4 switched by gain[0], gain[1] and gain[2]
dac_unit_w_um = 3.8
dac_base_units = 5
replica_ratio = 10

# gate replicas of M1 and M4; narrow single fingers, so their widths were set in simulation
m1b_units = 4
m1b_finger_w_um = 1.7
m1b_fingers = 1
m4b_units = 4
m4b_finger_w_um = 2
m4b_fingers = 1

# feed of the main driver's replica, 618 uA at tt against ibias_ua
m5_units = 47

# gain-code switches and inverters
switch_w_um = 2
inverter_n_w_um = 0.5
inverter_p_w_um = 1
logic_l_um = 0.13
