# the main driver design point whose schematic offset sign-off printed as 9.381 mV, and currents of
# 6.2296 to 6.8345 mA, with signoff sim signoff/linear_driver.toml main_driver_offset --schematic --samples 40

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

# neutralising capacitor, cap_cmim from each gate to the opposite output
cn_w_um = 14
cn_l_um = 14
