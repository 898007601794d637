xdut inp inn outp outn ibias 0 main_driver
vsup vdd 0 {vdd}
iref vdd ibias {{ d.ibias_ua }}u

* source resistance, driven from sp and sn by the bench
rsp sp inp {{ harness.rsource_ohm }}
rsn sn inn {{ harness.rsource_ohm }}

* off-chip loads with pad capacitance
rlp vdd outp {{ harness.rload_ohm }}
rln vdd outn {{ harness.rload_ohm }}
clp vdd outp {{ harness.cpad_ff }}f
cln vdd outn {{ harness.cpad_ff }}f

{% include "benches/solver.sp.j2" %}
