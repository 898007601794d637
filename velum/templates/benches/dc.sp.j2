linear_driver chain bench, dc
{% include "benches/harness.sp.j2" %}

* The operating point is held to a relative tolerance of 1e-8 rather than the default 1e-3, so that the
* figures repeat to 1e-6 whether the sizes are numbers or batch parameters.
.option reltol=1e-8

vsp sp 0 dc 0
vsn sn 0 dc 0

.control
set numdgt=12
{% for code in range(8) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
op
let idd_ma = -i(vsup) * 1000
print idd_ma
{% endfor %}
.endc
.end
