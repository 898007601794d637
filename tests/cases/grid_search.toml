# two-variable case of the main driver for the grid-search acceptance: finger width against the
# coupling capacitor's width, judged on the stage's own benches with limits of the case's own
design = "tests/cases/grid_search_design.toml"

[[variable]]
key = "main_driver.finger_w_um"
low = 4.0
high = 8.0
step = 0.5

[[variable]]
key = "main_driver.cc_w_um"
low = 20
high = 44
step = 3

[optimiser]
engine = "pymoo"
seed = 3
budget = 36
population = 12
corners = ["tt", "slow_lowres"]
benches = ["main_driver_ac", "main_driver_dc"]
cell = "main_driver"

[[optimiser.row]]
name = "driver_gain"
figure = "main_driver_ac.gain_db"
min = 5.6
unit = "dB"

[[optimiser.row]]
name = "driver_bandwidth"
figure = "main_driver_ac.bw_ghz"
min = 6
unit = "GHz"

[[optimiser.row]]
name = "driver_current_p"
figure = "main_driver_dc.idp_ma"
max = 7
unit = "mA"

[optimiser.guard]
driver_gain = 0.1
driver_bandwidth = 0.2
driver_current_p = 0.1
