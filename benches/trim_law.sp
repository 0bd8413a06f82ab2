shuteye-clock charging current at every trim code
.include circuits/shuteye_core.spice

* core from the supply, en and trim pins through 10 kohm
vdd vdd 0 {vdd}
ren vdd en 10k
vt0 t0_src 0 0
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
vt4 t4_src 0 0
rt0 t0_src trim0 10k
rt1 t1_src trim1 10k
rt2 t2_src trim2 10k
rt3 t3_src trim3 10k
rt4 t4_src trim4 10k
xcore vdd 0 en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb shuteye_core

* charging outputs held at mid-ramp
vha icha 0 0.3
vhb ichb 0 0.3

.control
op
let level = v(vdd)
set supply = "$&level"

* Vectors made in the const plot outlive the plot of each op.
setplot const
let level = $supply
let ia = vector(32)
let ib = vector(32)
let code = 0
while code < 32
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let drive0 = bit0*level
  let drive1 = bit1*level
  let drive2 = bit2*level
  let drive3 = bit3*level
  let drive4 = bit4*level
  alter vt0 dc = $&drive0
  alter vt1 dc = $&drive1
  alter vt2 dc = $&drive2
  alter vt3 dc = $&drive3
  alter vt4 dc = $&drive4
  op
  let ia[code] = i(vha)
  let ib[code] = i(vhb)
  setplot const
  let code = code + 1
end

* steps relative to the lower current of each pair
* Each figure takes the worse of the two outputs. step_min_pct keeps its
* sign, so a current that falls from one code to the next shows below zero.
let step_max = 0
let step_min = 100
let step_msb = 0
let code = 0
while code < 31
  let step_a = 100*(ia[code + 1] - ia[code])/min(ia[code], ia[code + 1])
  let step_b = 100*(ib[code + 1] - ib[code])/min(ib[code], ib[code + 1])
  let step_max = max(step_max, max(abs(step_a), abs(step_b)))
  let step_min = min(step_min, min(step_a, step_b))
  if code = 15
    let step_msb = max(abs(step_a), abs(step_b))
  end
  let code = code + 1
end
let span = min(ia[31]/ia[0], ib[31]/ib[0])
let ich0 = 1e9*ia[0]
let ich16 = 1e9*ia[16]
let ich31 = 1e9*ia[31]

echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "step_msb_pct = $&step_msb"
echo "span = $&span"
echo "ich_code0_na = $&ich0"
echo "ich_code16_na = $&ich16"
echo "ich_code31_na = $&ich31"
.endc
.end
