vga half with its gate and cascode replicas, operating point
* M1's gate from a saturated diode, the cascode gate from an M1R/M2R stack scaled 1:10 and fed
* with a tenth of the code's current, the load an rsil resistor of the candidate's squares
.param vdd=1.2
vsup vdd 0 {vdd}

ibias vdd g1 {ibias}
xm1b g1 g1 0 0 sg13_lv_nmos w={w1 / 10} l={l1} ng=1

ireplica vdd gc {icode / 10}
xm2r gc gc sr 0 sg13_lv_nmos w={w2 / 10} l={l2} ng=1
xm1r sr g1 0 0 sg13_lv_nmos w={w1 / 10} l={l1} ng=1

xload vdd out 0 rsil w={load_w} l={load_l} b=0
xm2 out gc d1 0 sg13_lv_nmos w={w2} l={l2} ng=10
vin g1in g1 dc 0 ac 1
xm1 d1 g1in 0 0 sg13_lv_nmos w={w1} l={l1} ng=10

.control
op
let vout = v(out)
let vds1 = v(d1)
let vds2 = v(out) - v(d1)
let vdsat2 = @n.xm2.nsg13_lv_nmos[vdss]
print vout vds1 vds2 vdsat2
ac lin 1 100e6 100e6
let gain_db = db(v(out))
print gain_db
.endc
.end
