cascoded sg13_lv_nmos stage with the input device in triode, harmonics of the drain current

* the gate at 1.2 V, the cascode gate at 0.8 V (deep) and 1.0 V (shallow), 10 MHz input
* an ideal source at the cascode drain takes the output current
xm1deepsmall xdeepsmall gdeepsmall 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xm2deepsmall ddeepsmall cdeep xdeepsmall 0 sg13_lv_nmos w=20u l=0.13u ng=4
vgdeepsmall gdeepsmall 0 dc 1.2 sin(1.2 0.02 10meg)
vddeepsmall ddeepsmall 0 dc 1.2

xm1deep xdeep gdeep 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xm2deep ddeep cdeep xdeep 0 sg13_lv_nmos w=20u l=0.13u ng=4
vgdeep gdeep 0 dc 1.2 sin(1.2 0.04 10meg)
vddeep ddeep 0 dc 1.2
vcdeep cdeep 0 dc 0.8

xm1shallow xshallow gshallow 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xm2shallow dshallow cshallow xshallow 0 sg13_lv_nmos w=20u l=0.13u ng=4
vgshallow gshallow 0 dc 1.2 sin(1.2 0.04 10meg)
vdshallow dshallow 0 dc 1.2
vcshallow cshallow 0 dc 1.0

* gate at 0.9 V, cascode gate at 0.9 V, closer to the edge of triode
xm1edge xedge gedge 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xm2edge dedge cedge xedge 0 sg13_lv_nmos w=20u l=0.13u ng=4
vgedge gedge 0 dc 0.9 sin(0.9 0.04 10meg)
vdedge dedge 0 dc 1.2
vcedge cedge 0 dc 0.9

* copies of the input device for a gate sweep, each drain held at its stack's internal node
xrdeep rdeep gr 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
erdeep sdeep 0 xdeep 0 1
vrdeep sdeep rdeep dc 0
xrshallow rshallow gr 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
ershallow sshallow 0 xshallow 0 1
vrshallow sshallow rshallow dc 0
vgr gr 0 dc 1.2
xredge redge gredge 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
eredge sedge 0 xedge 0 1
vredge sedge redge dc 0
vgredge gredge 0 dc 0.9

.option reltol=1e-6 abstol=1e-15

.control
op
let vds_deep = v(xdeep)
let vds_shallow = v(xshallow)
let vds_edge = v(xedge)
let id_deep = -i(vddeep)
let id_shallow = -i(vdshallow)
let id_edge = -i(vdedge)
let gm2_deep = @n.xm2deep.nsg13_lv_nmos[gm] + @n.xm2deep.nsg13_lv_nmos[gmb] + @n.xm2deep.nsg13_lv_nmos[gds]
let gm2_shallow = @n.xm2shallow.nsg13_lv_nmos[gm] + @n.xm2shallow.nsg13_lv_nmos[gmb] + @n.xm2shallow.nsg13_lv_nmos[gds]
let gm2_edge = @n.xm2edge.nsg13_lv_nmos[gm] + @n.xm2edge.nsg13_lv_nmos[gmb] + @n.xm2edge.nsg13_lv_nmos[gds]
print vds_deep vds_shallow vds_edge id_deep id_shallow id_edge gm2_deep gm2_shallow gm2_edge

* gate sweep of the copies, 1.16 V to 1.24 V
dc vgr 1.16 1.24 0.02
let sweep_deep = i(vrdeep)
let sweep_shallow = i(vrshallow)
let deep_0 = sweep_deep[0]
let deep_1 = sweep_deep[1]
let deep_2 = sweep_deep[2]
let deep_3 = sweep_deep[3]
let deep_4 = sweep_deep[4]
let shallow_0 = sweep_shallow[0]
let shallow_1 = sweep_shallow[1]
let shallow_2 = sweep_shallow[2]
let shallow_3 = sweep_shallow[3]
let shallow_4 = sweep_shallow[4]
print deep_0 deep_1 deep_2 deep_3 deep_4 shallow_0 shallow_1 shallow_2 shallow_3 shallow_4

* the same sweep 40 mV either side of 0.9 V
dc vgredge 0.86 0.94 0.02
let sweep_edge = i(vredge)
let edge_0 = sweep_edge[0]
let edge_1 = sweep_edge[1]
let edge_2 = sweep_edge[2]
let edge_3 = sweep_edge[3]
let edge_4 = sweep_edge[4]
print edge_0 edge_1 edge_2 edge_3 edge_4

* two periods to settle, then two periods on a uniform 0.1 ns grid
tran 0.1n 400n 200n 0.1n
linearize i(vddeepsmall) i(vddeep) i(vdshallow) i(vdedge)
let omega = 2 * pi * 10meg
let t = time[0,1999]
let cur = i(vddeepsmall)[0,1999]
let h1_deepsmall = 2 * sqrt(mean(cur * sin(omega * t)) ^ 2 + mean(cur * cos(omega * t)) ^ 2)
let h3_deepsmall = 2 * sqrt(mean(cur * sin(3 * omega * t)) ^ 2 + mean(cur * cos(3 * omega * t)) ^ 2)
let cur = i(vddeep)[0,1999]
let h1_deep = 2 * sqrt(mean(cur * sin(omega * t)) ^ 2 + mean(cur * cos(omega * t)) ^ 2)
let h3_deep = 2 * sqrt(mean(cur * sin(3 * omega * t)) ^ 2 + mean(cur * cos(3 * omega * t)) ^ 2)
let cur = i(vdshallow)[0,1999]
let h1_shallow = 2 * sqrt(mean(cur * sin(omega * t)) ^ 2 + mean(cur * cos(omega * t)) ^ 2)
let h3_shallow = 2 * sqrt(mean(cur * sin(3 * omega * t)) ^ 2 + mean(cur * cos(3 * omega * t)) ^ 2)
let cur = i(vdedge)[0,1999]
let h1_edge = 2 * sqrt(mean(cur * sin(omega * t)) ^ 2 + mean(cur * cos(omega * t)) ^ 2)
let h3_edge = 2 * sqrt(mean(cur * sin(3 * omega * t)) ^ 2 + mean(cur * cos(3 * omega * t)) ^ 2)
print h1_deepsmall h3_deepsmall h1_deep h3_deep h1_shallow h3_shallow h1_edge h3_edge
.endc
.end
