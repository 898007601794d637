main_driver stage bench, 1 GHz transient
{% include "benches/main_driver_harness.sp.j2" %}

* {{ '%g' % harness.tran_mvpp }} mV pp differential at 1 GHz
vsp sp 0 dc 0 sin(0 {{ '%g' % (harness.tran_mvpp / 4) }}m 1e9)
vsn sn 0 dc 0 sin(0 -{{ '%g' % (harness.tran_mvpp / 4) }}m 1e9)

* 2 ns to settle, then 4 whole periods
.control
tran 2p 6n 0 2p
let vout = v(outp) - v(outn)
meas tran high max vout from=2n to=6n
meas tran low min vout from=2n to=6n
let swing_vppd = high - low
print swing_vppd
.endc
.end
