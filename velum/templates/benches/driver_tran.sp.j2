main_driver stage bench, 1 GHz transient
xdut inp inn outp outn ibias 0 main_driver
vsup vdd 0 {vdd}
iref vdd ibias {{ d.ibias_ua }}u

* {{ '%g' % (vin_mvpp) }} mV pp differential at 1 GHz
vsp sp 0 dc 0 sin(0 {{ '%g' % (vin_mvpp / 4) }}m 1e9)
vsn sn 0 dc 0 sin(0 -{{ '%g' % (vin_mvpp / 4) }}m 1e9)
rsp sp inp 50
rsn sn inn 50

rlp vdd outp 50
rln vdd outn 50
clp vdd outp 100f
cln vdd outn 100f

* 2 ns to settle, then 4 whole periods
{% include "benches/solver.sp.j2" %}

.control
tran 2p 6n 0 2p
let vout = v(outp) - v(outn)
meas tran high max vout from=2n to=6n
meas tran low min vout from=2n to=6n
let swing_vppd = high - low
print swing_vppd
.endc
.end
