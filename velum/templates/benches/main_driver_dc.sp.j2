main_driver stage bench, dc
{% include "benches/main_driver_harness.sp.j2" %}

vsp sp 0 dc 0
vsn sn 0 dc 0

.control
op
let idp_ma = (v(vdd) - v(outp)) / {{ harness.rload_ohm }} * 1000
let idn_ma = (v(vdd) - v(outn)) / {{ harness.rload_ohm }} * 1000
print idp_ma idn_ma
.endc
.end
