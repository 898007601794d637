* main_driver: open-drain output pair with its bias replica
.subckt main_driver inp inn outp outn ibias vss

* coupling, top plate on the gate
xccp gp inp cap_cmim w={{ um(d.cc_w_um) }} l={{ um(d.cc_l_um) }}
xccn gn inn cap_cmim w={{ um(d.cc_w_um) }} l={{ um(d.cc_l_um) }}

* neutralisation, each gate to the opposite output, top plate on the gate
xcnp gp outn cap_cmim w={{ um(d.cn_w_um) }} l={{ um(d.cn_l_um) }}
xcnn gn outp cap_cmim w={{ um(d.cn_w_um) }} l={{ um(d.cn_l_um) }}

* gate bias from the replica
xrbp gp ibias vss rppd w={{ um(d.rb_w_um) }} l={{ um(d.rb_l_um) }} b=0
xrbn gn ibias vss rppd w={{ um(d.rb_w_um) }} l={{ um(d.rb_l_um) }} b=0
xm5r ibias ibias vss vss sg13_lv_nmos w={{ um(d.replica_finger_w_um * d.replica_fingers) }} l={{ um(d.l_um) }} ng={{ d.replica_fingers }}

* driver pair, groups in row order
{% for group in row %}
xm5{{ group.side }}_{{ group.index }} out{{ group.side }} g{{ group.side }} vss vss sg13_lv_nmos w={{ um(d.finger_w_um * d.fingers_per_group) }} l={{ um(d.l_um) }} ng={{ d.fingers_per_group }}
{% endfor %}

* row-end dummies
xmdl vss vss vss vss sg13_lv_nmos w={{ um(d.finger_w_um * d.dummy_fingers) }} l={{ um(d.l_um) }} ng={{ d.dummy_fingers }}
xmdr vss vss vss vss sg13_lv_nmos w={{ um(d.finger_w_um * d.dummy_fingers) }} l={{ um(d.l_um) }} ng={{ d.dummy_fingers }}
{% if "main_driver" in wiring %}

* estimated wiring
xwiring {{ wiring["main_driver"] | join(" ") }} vss main_driver_wiring
{% endif %}
.ends main_driver
