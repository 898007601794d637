main_driver operating point and 100 MHz gain of the schematic
xdut inp inn outp outn ibias 0 main_driver
vsup vdd 0 {vdd}
iref vdd ibias {{ d.ibias_ua }}u
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
rlp vdd outp 50
rln vdd outn 50
clp vdd outp 100f
cln vdd outn 100f

{% include "benches/solver.sp.j2" %}

.control
op
{% for group in row if group.side == "p" %}
{% set device = "@n.xdut.xm5p_%d.nsg13_lv_nmos" % group.index %}
print {{ device }}[ids] {{ device }}[gm] {{ device }}[gds] {{ device }}[cgg] {{ device }}[cgsol] {{ device }}[cgdol]
{% endfor %}
print @c.xdut.xccp.c1[capacitance]
ac lin 1 100e6 100e6
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain
.endc
.end
