vga half with its gate and cascode replicas, harmonics of the output at 10 MHz
* the same stack as vga_stack.sp, with a sine of amplitude {amp} on M1's gate
.param vdd=1.2
vsup vdd 0 {vdd}

ibias vdd g1 {ibias}
xm1b g1 g1 0 0 sg13_lv_nmos w={w1 / 10} l={l1} ng=1

ireplica vdd gc {icode / 10}
xm2r gc gc sr 0 sg13_lv_nmos w={w2 / 10} l={l2} ng=1
xm1r sr g1 0 0 sg13_lv_nmos w={w1 / 10} l={l1} ng=1

xload vdd out 0 rsil w={load_w} l={load_l} b=0
xm2 out gc d1 0 sg13_lv_nmos w={w2} l={l2} ng=10
vin g1in g1 dc 0 sin(0 {amp} 10meg)
xm1 d1 g1in 0 0 sg13_lv_nmos w={w1} l={l1} ng=10

.option reltol=1e-6 abstol=1e-15

.control
* two periods to settle, then two periods on a uniform 0.1 ns grid
tran 0.1n 400n 200n 0.1n
linearize v(out)
let omega = 2 * pi * 10meg
let t = time[0,1999]
let wave = v(out)[0,1999]
let h1 = 2 * sqrt(mean(wave * sin(omega * t)) ^ 2 + mean(wave * cos(omega * t)) ^ 2)
let h3 = 2 * sqrt(mean(wave * sin(3 * omega * t)) ^ 2 + mean(wave * cos(3 * omega * t)) ^ 2)
print h1 h3
.endc
.end
