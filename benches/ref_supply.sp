shuteye-clock reference current against supply
.include circuits/shuteye_core.spice

* One core at each of codes 0, 16 and 31. Each sweep source is the supply of
* its core, with en and the trim pins tied to it through 10 kohm.
vdd vdd 0 {vdd}
ren16 vdd en16 10k
rt16 vdd t16 10k
x16 vdd 0 en16 0 0 0 0 t16 vbp16 vbc16 vbcm16 icha16 ichb16 shuteye_core
vha16 icha16 0 0.3
vhb16 ichb16 0 0.3

ren0 vdd en0 10k
x0 vdd 0 en0 0 0 0 0 0 vbp0 vbc0 vbcm0 icha0 ichb0 shuteye_core
vha0 icha0 0 0.3
vhb0 ichb0 0 0.3

ren31 vdd en31 10k
rt31 vdd t31 10k
x31 vdd 0 en31 t31 t31 t31 t31 t31 vbp31 vbc31 vbcm31 icha31 ichb31 shuteye_core
vha31 icha31 0 0.3
vhb31 ichb31 0 0.3

.control
dc vdd 2.2 3.6 0.1
let i16 = i(vha16)
let i0 = i(vha0)
let i31 = i(vha31)
let change16 = 100*(vecmax(i16) - vecmin(i16))/vecmin(i16)
let change0 = 100*(vecmax(i0) - vecmin(i0))/vecmin(i0)
let change31 = 100*(vecmax(i31) - vecmin(i31))/vecmin(i31)
let ich_na = 1e9*i16[8]
echo "change_pct = $&change16"
echo "change_code0_pct = $&change0"
echo "change_code31_pct = $&change31"
echo "ich_3v0_na = $&ich_na"
.endc
.end
