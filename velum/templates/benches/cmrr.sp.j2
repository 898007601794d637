linear_driver chain bench, cmrr
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

* Each code runs twice, differential drive and then both sources in phase. The second analysis opens
* a new plot, so the differential gain is read back through the first plot's name.
.control
{% for code in range(8) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
alter @vsn[acphase] = 180
ac dec {{ cmrr.points }} {{ '%g' % cmrr.start_hz }} {{ '%g' % cmrr.stop_hz }}
let dm = (v(outp) - v(outn)) / (v(inp) - v(inn))
set dmplot = $curplot
alter @vsn[acphase] = 0
ac dec {{ cmrr.points }} {{ '%g' % cmrr.start_hz }} {{ '%g' % cmrr.stop_hz }}
let cm = (v(outp) + v(outn)) / (v(inp) + v(inn))
let ratio = db({$dmplot}.dm) - db(cm)
meas ac cmrr_db min ratio
{% endfor %}
.endc
.end
