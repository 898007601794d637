main_driver operating point and 100 MHz gain of the schematic
{% include "benches/main_driver_harness.sp.j2" %}

* {{ '%g' % harness.ac_v }} V differential
vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

.control
op
{% for group in row if group.side == "p" %}
{% set device = "@n.xdut.xm5p_%d.nsg13_lv_nmos" % group.index %}
print {{ device }}[ids] {{ device }}[gm] {{ device }}[gds] {{ device }}[cgg] {{ device }}[cgsol] {{ device }}[cgdol]
{% endfor %}
print @c.xdut.xccp.c1[capacitance] @c.xdut.xcnp.c1[capacitance]
ac lin 1 100e6 100e6
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
print gain
.endc
.end
