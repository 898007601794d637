main_driver stage bench, ac
{% include "benches/main_driver_harness.sp.j2" %}

* {{ '%g' % harness.ac_v }} V differential
vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

.control
ac dec 100 1e6 100e9
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain at=100e6
let edge_db = gain_db - 3
meas ac bw_hz when gain=$&edge_db fall=1 from=100e6
meas ac top_db max gain from=100e6
meas ac low_hz when gain=$&edge_db cross=last to=100e6
let bw_ghz = bw_hz / 1e9
let peaking_db = top_db - gain_db
let low_mhz = low_hz / 1e6
* meas has printed gain_db already
print bw_ghz peaking_db low_mhz
.endc
.end
