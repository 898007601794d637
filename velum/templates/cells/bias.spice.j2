* bias: iref mirrors, gain-code current dac, cascode replica and gate replicas
.subckt bias iref gain[2] gain[1] gain[0] vb1 vcas vb4 ib5 vdd vss

* reference, sunk from iref
xmnref iref iref vss vss sg13_lv_nmos w={{ um(b.nref_finger_w_um * b.nref_fingers) }} l={{ um(b.l_um) }} ng={{ b.nref_fingers }}
xmnmir pref iref vss vss sg13_lv_nmos w={{ um(b.nref_finger_w_um * b.nmirror_fingers) }} l={{ um(b.l_um) }} ng={{ b.nmirror_fingers }}
xmpref pref pref vdd vdd sg13_lv_pmos w={{ um(b.punit_w_um * b.pref_units) }} l={{ um(b.l_um) }} ng={{ b.pref_units }}

* dac, base units always on
xmpbase vcas pref vdd vdd sg13_lv_pmos w={{ um(b.dac_unit_w_um * b.dac_base_units) }} l={{ um(b.l_um) }} ng={{ b.dac_base_units }}

* dac, bit k switches 2^k units
{% for bit in range(3) %}
xmpdac{{ bit }} dac{{ bit }} pref vdd vdd sg13_lv_pmos w={{ um(b.dac_unit_w_um * 2 ** bit) }} l={{ um(b.l_um) }} ng={{ 2 ** bit }}
xmsw{{ bit }} vcas gainb{{ bit }} dac{{ bit }} vdd sg13_lv_pmos w={{ um(b.switch_w_um) }} l={{ um(b.logic_l_um) }} ng=1
xmin{{ bit }} gainb{{ bit }} gain[{{ bit }}] vss vss sg13_lv_nmos w={{ um(b.inverter_n_w_um) }} l={{ um(b.logic_l_um) }} ng=1
xmip{{ bit }} gainb{{ bit }} gain[{{ bit }}] vdd vdd sg13_lv_pmos w={{ um(b.inverter_p_w_um) }} l={{ um(b.logic_l_um) }} ng=1
{% endfor %}

* replica stack of one vga half, scaled 1:{{ b.replica_ratio }}
xm2r vcas vcas sr vss sg13_lv_nmos w={{ um(v.m2_finger_w_um * (v.m2_fingers // b.replica_ratio)) }} l={{ um(v.m2_l_um) }} ng={{ v.m2_fingers // b.replica_ratio }}
xm1r sr vb1 vss vss sg13_lv_nmos w={{ um(v.m1_finger_w_um * (v.m1_fingers // b.replica_ratio)) }} l={{ um(v.m1_l_um) }} ng={{ v.m1_fingers // b.replica_ratio }}

* M1 gate replica
xmp1b vb1 pref vdd vdd sg13_lv_pmos w={{ um(b.punit_w_um * b.m1b_units) }} l={{ um(b.l_um) }} ng={{ b.m1b_units }}
xm1b vb1 vb1 vss vss sg13_lv_nmos w={{ um(b.m1b_finger_w_um * b.m1b_fingers) }} l={{ um(v.m1_l_um) }} ng={{ b.m1b_fingers }}

* M4 gate replica
xmp4b vb4 pref vdd vdd sg13_lv_pmos w={{ um(b.punit_w_um * b.m4b_units) }} l={{ um(b.l_um) }} ng={{ b.m4b_units }}
xm4b vb4 vb4 vss vss sg13_lv_nmos w={{ um(b.m4b_finger_w_um * b.m4b_fingers) }} l={{ um(p.m4_l_um) }} ng={{ b.m4b_fingers }}

* feed of the main driver's replica
xmp5 ib5 pref vdd vdd sg13_lv_pmos w={{ um(b.punit_w_um * b.m5_units) }} l={{ um(b.l_um) }} ng={{ b.m5_units }}
{% if "bias" in wiring %}

* estimated wiring
xwiring {{ wiring["bias"] | join(" ") }} vss bias_wiring
{% endif %}
.ends bias
