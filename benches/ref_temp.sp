shuteye-clock charging current against temperature
.include circuits/shuteye_core.spice

* core at code 16, charging outputs held at 0.3 V
vdd vdd 0 {vdd}
ren vdd en 10k
rt4 vdd t4 10k
xcore vdd 0 en 0 0 0 0 t4 vbp vbc vbcm icha ichb shuteye_core
vha icha 0 0.3
vhb ichb 0 0.3

.control
* Vectors made in the const plot outlive the plot of each op.
setplot const
let current = vector(15)
let temps = vector(5)
let temps[0] = -20
let temps[1] = 0
let temps[2] = 27
let temps[3] = 50
let temps[4] = 70
let split = 0

* The corner's own resistors first, then the two resistor splits: rppd/rhigh
* at 0.76 of typical (rhigh 1700, rppd 248 ohm/sq) and at 1.31 (rhigh 1078,
* rppd 270). reset puts the temperature back to its default, so option temp
* is set before every op.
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
  let point = 0
  while point < 5
    let t = temps[point]
    option temp = $&t
    op
    let current[5*split + point] = 1e9*i(vha)
    setplot const
    let point = point + 1
  end
  let split = split + 1
end

let nominal = current[0,4]
let low = current[5,9]
let high = current[10,14]
let span = 100*(vecmax(nominal) - vecmin(nominal))/nominal[2]
let low_span = 100*(vecmax(low) - vecmin(low))/low[2]
let high_span = 100*(vecmax(high) - vecmin(high))/high[2]
let split_span = max(low_span, high_span)
let ich_m20 = current[0]
let ich_0 = current[1]
let ich_27 = current[2]
let ich_50 = current[3]
let ich_70 = current[4]
echo "ich_m20_na = $&ich_m20"
echo "ich_0_na = $&ich_0"
echo "ich_27_na = $&ich_27"
echo "ich_50_na = $&ich_50"
echo "ich_70_na = $&ich_70"
echo "temp_span_pct = $&span"
echo "split_low_span_pct = $&low_span"
echo "split_high_span_pct = $&high_span"
echo "split_span_pct = $&split_span"
.endc
.end
