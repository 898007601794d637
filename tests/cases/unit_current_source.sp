sg13_lv_nmos unit current sources, drain current under mismatch

* long unit, W 2 um by L 1 um, gate at 0.6 V
xlong dlong glong 0 0 sg13_lv_nmos w=2u l=1u ng=1
vdlong dlong 0 dc 0.6
vglong glong 0 dc 0.6

* short unit, W 100 um by L 0.13 um in ten fingers, gate at 0.5 V
xshort dshort gshort 0 0 sg13_lv_nmos w=100u l=0.13u ng=10
vdshort dshort 0 dc 0.6
vgshort gshort 0 dc 0.5

* the same width as five separate instances of 20 um
xsplit1 dsplit gshort 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xsplit2 dsplit gshort 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xsplit3 dsplit gshort 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xsplit4 dsplit gshort 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
xsplit5 dsplit gshort 0 0 sg13_lv_nmos w=20u l=0.13u ng=2
vdsplit dsplit 0 dc 0.6

* copies 2 nm longer for the length sensitivity
xlongstep dlongstep glong 0 0 sg13_lv_nmos w=2u l=1.002u ng=1
vdlongstep dlongstep 0 dc 0.6
xshortstep dshortstep gshort 0 0 sg13_lv_nmos w=100u l=0.132u ng=10
vdshortstep dshortstep 0 dc 0.6

.control
op
let id_long = -i(vdlong)
let id_short = -i(vdshort)
let id_split = -i(vdsplit)
let id_long_step = -i(vdlongstep)
let id_short_step = -i(vdshortstep)
let gm_long = @n.xlong.nsg13_lv_nmos[gm]
let gm_short = @n.xshort.nsg13_lv_nmos[gm]
print id_long id_short id_split id_long_step id_short_step gm_long gm_short
.endc
.end
