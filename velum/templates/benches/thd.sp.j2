linear_driver chain bench, thd
{% include "benches/harness.sp.j2" %}

* differential drive at the sources, its amplitude set by alter before each transient
vsp sp 0 dc 0 ac 0.5 sin(0 0 {{ '%g' % thd.hz }})
vsn sn 0 dc 0 ac 0.5 180 sin(0 0 {{ '%g' % thd.hz }})

.control
set wr_singlescale
set wr_vecnames
{% for code in range(8) %}

* code {{ code }}: first level from the gain at the test frequency
{% include "benches/set_code.sp.j2" %}
ac lin 1 {{ '%g' % thd.hz }} {{ '%g' % thd.hz }}
let drive_now = {{ thd.aim_vpp }} / abs((v(outp) - v(outn)) / (v(sp) - v(sn)))
{% if code == 7 %}
if drive_now > {{ thd.top_cap_vpp }}
  let drive_now = {{ thd.top_cap_vpp }}
end
{% endif %}

* each analysis opens a new plot, so the level and the count are kept in shell variables
set drive = $&drive_now
set tries = 0
repeat 4
  let amplitude_now = $drive / 4
  set amplitude = $&amplitude_now
  alter @vsp[sin] = [ 0 $amplitude {{ '%g' % thd.hz }} ]
  alter @vsn[sin] = [ 0 -$amplitude {{ '%g' % thd.hz }} ]
  tran {{ thd.step }} {{ thd.stop }} {{ thd.settle }}
  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let swing = 4 * sqrt(mean(out * sin(2 * pi * {{ '%g' % thd.hz }} * time)) ^ 2 + mean(out * cos(2 * pi * {{ '%g' % thd.hz }} * time)) ^ 2)
  let tries_now = $tries + 1
  set tries = $&tries_now
  if (swing >= {{ thd.low_vpp }}) & (swing <= {{ thd.high_vpp }})
    break
  end
  let drive_now = $drive * {{ thd.aim_vpp }} / swing
{% if code == 7 %}
  if drive_now > {{ thd.top_cap_vpp }}
    if $drive >= {{ thd.top_cap_vpp }}
      break
    end
    let drive_now = {{ thd.top_cap_vpp }}
  end
{% endif %}
  set drive = $&drive_now
end
wrdata thd_code{{ code }}.txt out
let drive_mvpp = $drive * 1000
let tries = $tries
print drive_mvpp tries
{% endfor %}
.endc
.end
