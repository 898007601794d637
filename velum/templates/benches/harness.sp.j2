xdut inp inn outp outn g2 g1 g0 iref vdd 0 linear_driver
vsup vdd 0 {vdd}
iiref vdd iref {{ b.iref_ua }}u

* gain code, each bit at 0 V or vdd
* The deck sets each bit with alter on its unit source, so that a new code needs no reset.
vbit2 bit2 0 0
vbit1 bit1 0 0
vbit0 bit0 0 0
eg2 g2 0 bit2 0 {vdd}
eg1 g1 0 bit1 0 {vdd}
eg0 g0 0 bit0 0 {vdd}

* source resistance, driven from sp and sn by the bench
rsp sp inp {{ harness.rsource_ohm }}
rsn sn inn {{ harness.rsource_ohm }}

* off-chip loads with pad capacitance
rlp vdd outp {{ harness.rload_ohm }}
rln vdd outn {{ harness.rload_ohm }}
clp vdd outp {{ harness.cpad_ff }}f
cln vdd outn {{ harness.cpad_ff }}f

{% include "benches/solver.sp.j2" %}
