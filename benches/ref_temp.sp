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
* Vectors die with their plot, so each current moves to a variable.
foreach t -20 0 27 50 70
  option temp=$t
  op
  let ich = 1e9*i(vha)
  set ich_$t = "$&ich"
end
let current = vector(5)
let current[0] = $ich_-20
let current[1] = $ich_0
let current[2] = $ich_27
let current[3] = $ich_50
let current[4] = $ich_70
let span = 100*(vecmax(current) - vecmin(current))/current[2]
echo "ich_m20_na = $ich_-20"
echo "ich_0_na = $ich_0"
echo "ich_27_na = $ich_27"
echo "ich_50_na = $ich_50"
echo "ich_70_na = $ich_70"
echo "temp_span_pct = $&span"
.endc
.end
