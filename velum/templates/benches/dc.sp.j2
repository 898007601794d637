linear_driver chain bench, dc
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0
vsn sn 0 dc 0

.control
{% for code in range(8) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
op
let idd_ma = -i(vsup) * 1000
print idd_ma
{% endfor %}
.endc
.end
