[[variant]]
name = "wide"
cc_w_um = 40

[[variant]]
name = "wide"
cc_w_um = 45
