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
* Vectors made in the const plot outlive the plot of each sweep.
setplot const
let change = vector(9)
let ich_na = 0
let split = 0

* The corner's own resistors first, then the two resistor splits: rppd/rhigh
* at 0.76 of typical (rhigh 1700, rppd 248 ohm/sq) and at 1.31 (rhigh 1078,
* rppd 270). The corner's .temp and the run's mismatch draw survive reset.
while split < 3
  if split = 1
    alterparam rsh_rhigh = 1700
    alterparam rsh_rppd = 248
    reset
  end
  if split = 2
    alterparam rsh_rhigh = 1078
    alterparam rsh_rppd = 270
    reset
  end
  dc vdd 2.2 3.6 0.1
  let i16 = i(vha16)
  let i0 = i(vha0)
  let i31 = i(vha31)
  let change[3*split] = 100*(vecmax(i16) - vecmin(i16))/vecmin(i16)
  let change[3*split + 1] = 100*(vecmax(i0) - vecmin(i0))/vecmin(i0)
  let change[3*split + 2] = 100*(vecmax(i31) - vecmin(i31))/vecmin(i31)
  if split = 0
    let ich_na = 1e9*i16[8]
  end
  setplot const
  let split = split + 1
end

let change16 = change[0]
let change0 = change[1]
let change31 = change[2]
let low16 = change[3]
let low0 = change[4]
let low31 = change[5]
let high16 = change[6]
let high0 = change[7]
let high31 = change[8]
let split_change = max(max(max(low16, low0), max(low31, high16)), max(high0, high31))
echo "change_pct = $&change16"
echo "change_code0_pct = $&change0"
echo "change_code31_pct = $&change31"
echo "ich_3v0_na = $&ich_na"
echo "split_low_change_pct = $&low16"
echo "split_low_change_code0_pct = $&low0"
echo "split_low_change_code31_pct = $&low31"
echo "split_high_change_pct = $&high16"
echo "split_high_change_code0_pct = $&high0"
echo "split_high_change_code31_pct = $&high31"
echo "split_change_pct = $&split_change"
.endc
.end
