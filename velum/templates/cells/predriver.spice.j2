* predriver: source followers with current sinks
.subckt predriver inp inn outp outn vb4 vdd vss

* coupling from the vga, top plate on the gate
xccp g3p inp cap_cmim w={{ um(p.cc_w_um) }} l={{ um(p.cc_l_um) }}
xccn g3n inn cap_cmim w={{ um(p.cc_w_um) }} l={{ um(p.cc_l_um) }}

* follower gates sit at vdd, which leaves M4 the most drain voltage
xrbp g3p vdd vss rppd w={{ um(p.rb_w_um) }} l={{ um(p.rb_l_um) }} b=0
xrbn g3n vdd vss rppd w={{ um(p.rb_w_um) }} l={{ um(p.rb_l_um) }} b=0

* M3 followers
xm3p vdd g3p outp vss sg13_lv_nmos w={{ um(p.m3_finger_w_um * p.m3_fingers) }} l={{ um(p.m3_l_um) }} ng={{ p.m3_fingers }}
xm3n vdd g3n outn vss sg13_lv_nmos w={{ um(p.m3_finger_w_um * p.m3_fingers) }} l={{ um(p.m3_l_um) }} ng={{ p.m3_fingers }}

* M4 sinks
xm4p outp vb4 vss vss sg13_lv_nmos w={{ um(p.m4_finger_w_um * p.m4_fingers) }} l={{ um(p.m4_l_um) }} ng={{ p.m4_fingers }}
xm4n outn vb4 vss vss sg13_lv_nmos w={{ um(p.m4_finger_w_um * p.m4_fingers) }} l={{ um(p.m4_l_um) }} ng={{ p.m4_fingers }}
{% if "predriver" in wiring %}

* estimated wiring
xwiring {{ wiring["predriver"] | join(" ") }} vss predriver_wiring
{% endif %}
.ends predriver
