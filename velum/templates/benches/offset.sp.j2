linear_driver chain bench, offset
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0
vsn sn 0 dc 0

* A mismatch statistic takes one value a sample, so the deck prints the offset of the code with the
* largest magnitude, sign kept. Every code's own value is printed under its own name.
.control
set worst = 0
{% for code in range(8) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
op
let vos_code{{ code }}_mv = (v(outp) - v(outn)) * 1000
print vos_code{{ code }}_mv
if abs(vos_code{{ code }}_mv) > abs($worst)
  set worst = $&vos_code{{ code }}_mv
end
{% endfor %}
let vos_mv = $worst
print vos_mv
.endc
.end
