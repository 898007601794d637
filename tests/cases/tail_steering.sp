pair steering its tail current into two resistive loads
vdd vdd 0 {vdd}
rp vdd outp {rload}
rn vdd outn {rload}
xm1 outp inp tail 0 sg13_lv_nmos w=100u l=0.13u ng=20
xm2 outn inn tail 0 sg13_lv_nmos w=100u l=0.13u ng=20
itail tail 0 {itail}

* inputs 0.6 V apart around 0.6 V, either way
vcm cm 0 0.6
vd d 0 0
ep inp cm d 0 0.5
en inn cm d 0 -0.5

.control
dc vd -0.6 0.6 1.2
let swing = v(outp) - v(outn)
let amplitude_v = abs(swing[1] - swing[0]) / 2
print amplitude_v
.endc
.end
