main_driver stage bench, offset and current per side under mismatch
{% include "benches/main_driver_harness.sp.j2" %}

vsp sp 0 dc 0
vsn sn 0 dc 0

.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let idp_ma = (v(vdd) - v(outp)) / {{ harness.rload_ohm }} * 1000
let idn_ma = (v(vdd) - v(outn)) / {{ harness.rload_ohm }} * 1000
print vos_mv idp_ma idn_ma
.endc
.end
