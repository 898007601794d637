main_driver stage bench, offset and current per side under mismatch
xdut inp inn outp outn ibias 0 main_driver
vsup vdd 0 {vdd}
iref vdd ibias {{ d.ibias_ua }}u
rsp inp 0 50
rsn inn 0 50
rlp vdd outp 50
rln vdd outn 50

{% include "benches/solver.sp.j2" %}

.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let idp_ma = (v(vdd) - v(outp)) / 50 * 1000
let idn_ma = (v(vdd) - v(outn)) / 50 * 1000
print vos_mv idp_ma idn_ma
.endc
.end
