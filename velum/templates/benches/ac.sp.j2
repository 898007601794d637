linear_driver chain bench, ac
{% include "benches/harness.sp.j2" %}

* The operating point is held to a relative tolerance of 1e-8 rather than the default 1e-3, so that the
* figures repeat to 1e-6 whether the sizes are numbers or batch parameters.
.option reltol=1e-8

* {{ '%g' % harness.ac_v }} V differential
vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
{% for code in range(8) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
ac dec {{ ac.points }} {{ ac.start }} {{ ac.stop }}
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
wrdata ac_code{{ code }}.txt gain
{% endfor %}
.endc
.end
