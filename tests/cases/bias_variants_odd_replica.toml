[base.vga]
m2_fingers = 20

# 20 fingers do not split into whole replicas of 3
[[variant]]
name = "replica of a third"
replica_ratio = 3
