linear_driver chain bench, distortion at the output of each stage
{% include "benches/harness.sp.j2" %}

vsp sp 0 dc 0 ac 0.5 sin(0 0 {{ '%g' % thd.hz }})
vsn sn 0 dc 0 ac 0.5 180 sin(0 0 {{ '%g' % thd.hz }})

* one transient a code at the level that the 1 GHz gain gives, without the thd bench's corrections
.control
set wr_singlescale
set wr_vecnames
{% for code in (0, 7) %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
ac lin 1 {{ '%g' % thd.hz }} {{ '%g' % thd.hz }}
let drive_now = {{ thd.aim_vpp }} / abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
{% if code == 7 %}
if drive_now > {{ thd.top_cap_vpp }}
  let drive_now = {{ thd.top_cap_vpp }}
end
{% endif %}
set drive = $&drive_now
let amplitude_now = $drive / 4
set amplitude = $&amplitude_now
alter @vsp[sin] = [ 0 $amplitude {{ '%g' % thd.hz }} ]
alter @vsn[sin] = [ 0 -$amplitude {{ '%g' % thd.hz }} ]
tran {{ thd.step }} {{ thd.stop }} {{ thd.settle }}
linearize{% for node, (positive, negative) in stage_nodes %} v({{ positive }}) v({{ negative }}){% endfor %}

{% for node, (positive, negative) in stage_nodes %}
let {{ node }} = v({{ positive }}) - v({{ negative }})
wrdata stage_code{{ code }}_{{ node }}.txt {{ node }}
{% endfor %}
let drive_mvpp_{{ code }} = $drive * 1000
print drive_mvpp_{{ code }}
{% endfor %}
.endc
.end
