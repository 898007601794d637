linear_driver chain bench, noise
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }}
vsn sn 0 dc 0 ac {{ '%g' % (harness.ac_v / 2) }} 180

* The sources' own resistors and the loads are noisy too, so vn_out_mv holds them with the chain's.
.control
{% set code = 7 %}
{% include "benches/set_code.sp.j2" %}
noise v(outp, outn) vsp dec {{ noise.points }} {{ '%g' % noise.start_hz }} {{ '%g' % noise.stop_hz }}
setplot noise2
let vn_out_mv = onoise_total * 1000
print vn_out_mv
.endc
.end
