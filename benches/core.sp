shuteye_core alone, charging currents at code 16 with both outputs held at 0.3 V
.include circuits/shuteye_core.spice

* Code 16 is trim4 high and the other bits low. Both currents are printed
* under one name, so the row holds each of them.
vdd vdd 0 {vdd}
ren vdd en 10k
rt4 vdd t4 10k
x1 vdd 0 en 0 0 0 0 t4 vbp vbc vbcm icha ichb shuteye_core
vha icha 0 0.3
vhb ichb 0 0.3

.control
op
let icha_na = 1e9*i(vha)
let ichb_na = 1e9*i(vhb)
echo "ich_na = $&icha_na"
echo "ich_na = $&ichb_na"
.endc
.end
