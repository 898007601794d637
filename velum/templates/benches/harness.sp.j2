xdut inp inn outp outn g2 g1 g0 iref vdd 0 linear_driver
vsup vdd 0 {vdd}
iiref vdd iref {{ b.iref_ua }}u

* gain code, each bit at 0 V or vdd
.param bit2=0 bit1=0 bit0=0
vg2 g2 0 {bit2 * vdd}
vg1 g1 0 {bit1 * vdd}
vg0 g0 0 {bit0 * vdd}

* source resistance, driven from sp and sn by the bench
rsp sp inp {{ harness.rsource_ohm }}
rsn sn inn {{ harness.rsource_ohm }}

* off-chip loads with pad capacitance
rlp vdd outp {{ harness.rload_ohm }}
rln vdd outn {{ harness.rload_ohm }}
clp vdd outp {{ harness.cpad_ff }}f
cln vdd outn {{ harness.cpad_ff }}f

{% include "benches/solver.sp.j2" %}
