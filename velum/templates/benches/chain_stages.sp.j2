linear_driver chain bench, gain of each stage at 100 MHz and its fall at 3 GHz
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

.control
{% set stages = [("input", "v(inp) - v(inn)", "v(xdut.xvga.g1p) - v(xdut.xvga.g1n)"),
                 ("vga", "v(xdut.xvga.g1p) - v(xdut.xvga.g1n)", "v(xdut.vgap) - v(xdut.vgan)"),
                 ("coupling", "v(xdut.vgap) - v(xdut.vgan)", "v(xdut.xpre.g3p) - v(xdut.xpre.g3n)"),
                 ("follower", "v(xdut.xpre.g3p) - v(xdut.xpre.g3n)", "v(xdut.prep) - v(xdut.pren)"),
                 ("driver_coupling", "v(xdut.prep) - v(xdut.pren)", "v(xdut.xdrv.gp) - v(xdut.xdrv.gn)"),
                 ("driver", "v(xdut.xdrv.gp) - v(xdut.xdrv.gn)", "v(outp) - v(outn)"),
                 ("chain", "v(inp) - v(inn)", "v(outp) - v(outn)")] %}
{% for code in (0, 7) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
ac dec 20 50e6 5e9
{% for name, source, target in stages %}
let ratio = db(({{ target }}) / ({{ source }}))
meas ac {{ name }}_db_{{ code }} find ratio at=100e6
meas ac {{ name }}_high_{{ code }} find ratio at=3e9
let {{ name }}_fall_db_{{ code }} = {{ name }}_high_{{ code }} - {{ name }}_db_{{ code }}
print {{ name }}_fall_db_{{ code }}
{% endfor %}
{% endfor %}
.endc
.end
