common-source stage loaded by the next input
vdd vdd 0 {vdd}
rl vdd out {rload}
cin out 0 {cin}
xm1 out in 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
vin in 0 dc 0.55 ac 1

.control
op
print @n.xm1.nsg13_lv_nmos[gds] @n.xm1.nsg13_lv_nmos[cdd] @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[cjd]
ac dec 200 1e7 1e12
let gain = db(v(out))
meas ac gain_db find gain at=1e7
let edge_db = gain_db - 3
meas ac bw_hz when gain=$&edge_db fall=1
.endc
.end
