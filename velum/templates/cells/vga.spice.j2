* vga: triode input pair under cascodes, rsil loads
.subckt vga inp inn outp outn vb1 vcas vdd vss

* input coupling, top plate on the gate
xcinp g1p inp cap_cmim w={{ um(v.cin_w_um) }} l={{ um(v.cin_l_um) }}
xcinn g1n inn cap_cmim w={{ um(v.cin_w_um) }} l={{ um(v.cin_l_um) }}

* gate bias from the M1 replica in the bias cell
xrbp g1p vb1 vss rppd w={{ um(v.rb_w_um) }} l={{ um(v.rb_l_um) }} b=0
xrbn g1n vb1 vss rppd w={{ um(v.rb_w_um) }} l={{ um(v.rb_l_um) }} b=0

* M1 in triode, M2 cascode
xm1p d1p g1p vss vss sg13_lv_nmos w={{ um(v.m1_finger_w_um * v.m1_fingers) }} l={{ um(v.m1_l_um) }} ng={{ v.m1_fingers }}
xm1n d1n g1n vss vss sg13_lv_nmos w={{ um(v.m1_finger_w_um * v.m1_fingers) }} l={{ um(v.m1_l_um) }} ng={{ v.m1_fingers }}
xm2p outp vcas d1p vss sg13_lv_nmos w={{ um(v.m2_finger_w_um * v.m2_fingers) }} l={{ um(v.m2_l_um) }} ng={{ v.m2_fingers }}
xm2n outn vcas d1n vss sg13_lv_nmos w={{ um(v.m2_finger_w_um * v.m2_fingers) }} l={{ um(v.m2_l_um) }} ng={{ v.m2_fingers }}

* loads
xrlp vdd outp vss rsil w={{ um(v.load_w_um) }} l={{ um(v.load_l_um) }} b=0
xrln vdd outn vss rsil w={{ um(v.load_w_um) }} l={{ um(v.load_l_um) }} b=0
{% if "vga" in wiring %}

* estimated wiring
xwiring {{ wiring["vga"] | join(" ") }} vss vga_wiring
{% endif %}
.ends vga
