[[variant]]
name = "area instead of sides"
cc_area_um2 = 1444
