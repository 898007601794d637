[base.vga]
m2_fingers = 20

[base.output_stage]
fingers = 4

[[variant]]
name = "design point"
