shuteye-clock period disturbed by a supply step while running
.include circuits/shuteye_osc.spice

* vdd steps at 0.2 ms in 1 us, through 10 ohm, decoupled on chip
* The first run steps by 0.3 V from the corner's supply (down at 3.6 V), the
* second from 2.2 to 3.6 V. Both start from the same .ic, so the step lands at
* about the same point of the ramp at each corner.
vdd vdd_src 0 pwl(0 {vdd} 200u {vdd} 201u {vdd + (vdd > 3.4 ? -0.3 : 0.3)})
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en and code 16 from the logic supply through 10 kohm
ren vddl en 10k
rt4 vddl trim4 10k
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en 0 0 0 0 trim4 vref clk ready shuteye_osc
.ic v(xosc.q)=0 v(xosc.icha)=0 v(xosc.ichb)=0 v(xosc.xgate.master3)=0 v(xosc.xgate.slave3)=0 v(xff1.net5)=0
xff1 q1 qn1 clk qn1 vddl vddl 0 sg13g2_dfrbp_1
xwclk clk 0 cparasitic c=10f

* ready load, one inverter input and a wire
xready_load ready_n ready vddl 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(vddl)

.control
* Three periods before the step set the reference, and the two periods that
* follow the step are compared with it. The settled change is printed apart.
let steps = vector(2)
foreach run small large
  if $run eq large
    alter @vdd[pwl] = [ 0 2.2 200u 2.2 201u 3.6 ]
  end
  tran 100n 0.34m 0 1u
  let half = v(vddl)[0]/2
  meas tran t0 when v(clk)=$&half rise=1 td=0.1m
  meas tran t3 when v(clk)=$&half rise=4 td=0.1m
  meas tran s0 when v(clk)=$&half rise=1 td=0.2m
  meas tran s1 when v(clk)=$&half rise=2 td=0.2m
  meas tran s2 when v(clk)=$&half rise=3 td=0.2m
  meas tran s5 when v(clk)=$&half rise=6 td=0.2m
  let before = (t3 - t0)/3
  let after = (s5 - s2)/3
  let first = (s1 - s0)/before - 1
  let second = (s2 - s1)/before - 1
  let early = (s0 - t3)/before - 1
  let worst = 100*max(max(abs(first), abs(second)), abs(early))
  let settled = 100*(after/before - 1)
  echo "step_{$run}_pct = $&worst"
  echo "step_{$run}_settled_pct = $&settled"
end
.endc
.end
