main_driver stage bench, ac
xdut inp inn outp outn ibias 0 main_driver
vsup vdd 0 {vdd}
iref vdd ibias {{ d.ibias_ua }}u

* 50 ohm sources, 1 V differential
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

* off-chip loads with pad capacitance
rlp vdd outp 50
rln vdd outn 50
clp vdd outp 100f
cln vdd outn 100f

{% include "benches/solver.sp.j2" %}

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
print gain_db bw_ghz peaking_db low_mhz
.endc
.end
