cherry-hooper stage fed back from a divider tap
vdd vdd 0 {vdd}

* m1 mirrors its ideal current-source load, so no bias current flows in rf
iref vdd ref {i1}
xm0 ref ref 0 0 sg13_lv_nmos w=20u l=0.5u ng=4
cref ref 0 1n
vin in ref dc 0 ac 1
xm1 x in 0 0 sg13_lv_nmos w=20u l=0.5u ng=4
i1 vdd x {i1}

xm2 out x 0 0 sg13_lv_nmos w=80u l=0.13u ng=8
i2 vdd out {i2}
r2 out tap {r2}
rf tap x {rf}
cl out 0 {cl}

* r1 returns to 0.4 V, which stands for the AC ground between the two halves of a
* differential divider and holds out near 1 V
r1 tap mid {r1}
vmid mid 0 0.4

.control
op
print @n.xm1.nsg13_lv_nmos[gm] @n.xm2.nsg13_lv_nmos[gm]
print @n.xm2.nsg13_lv_nmos[cdd] @n.xm2.nsg13_lv_nmos[cgdol] @n.xm2.nsg13_lv_nmos[cjd]
print v(out)
ac dec 200 1e6 1e12
let gain = db(v(out))
meas ac gain_db find gain at=1e6
let edge_db = gain_db - 3
meas ac bw_hz when gain=$&edge_db fall=1
.endc
.end
