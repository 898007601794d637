linear_driver chain bench, saturation margins
{% include "benches/harness.sp.j2" %}

.option reltol=1e-8

vsp sp 0 dc 0
vsn sn 0 dc 0

* PSP gives vds and vdss of a pmos as source-drain and saturation voltages, both positive in saturation
.control
set numdgt=12
{% for code in margin_codes %}

* code {{ code }}
{% include "benches/set_code.sp.j2" %}
op
{% for node, probe in margin_nodes %}
let {{ node }}_{{ code }} = v({{ probe }})
print {{ node }}_{{ code }}
{% endfor %}
{% for name, path, kind, role, bit in margin_devices %}
let vds_{{ name }}_{{ code }} = @n.xdut.{{ path }}.nsg13_lv_{{ kind }}[vds]
let vdsat_{{ name }}_{{ code }} = @n.xdut.{{ path }}.nsg13_lv_{{ kind }}[vdss]
let margin_{{ name }}_{{ code }} = vds_{{ name }}_{{ code }} - vdsat_{{ name }}_{{ code }}
let ids_{{ name }}_{{ code }} = @n.xdut.{{ path }}.nsg13_lv_{{ kind }}[ids]
let gm_{{ name }}_{{ code }} = @n.xdut.{{ path }}.nsg13_lv_{{ kind }}[gm]
print vds_{{ name }}_{{ code }} vdsat_{{ name }}_{{ code }} margin_{{ name }}_{{ code }} ids_{{ name }}_{{ code }} gm_{{ name }}_{{ code }}
{% endfor %}
{% endfor %}
.endc
.end
