shuteye-clock period disturbed by a supply step while running
.include circuits/shuteye_osc.spice

* vdd steps at 0.14 ms in 1 us, through 10 ohm, decoupled on chip
* The first run steps by 0.3 V from the corner's supply (down at 3.6 V), the
* second from 2.2 to 3.6 V.
vdd vdd_src 0 pwl(0 {vdd} 140u {vdd} 141u {vdd + (vdd > 3.4 ? -0.3 : 0.3)})
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en and code 16 at vddl levels through 10 kohm
ven en_src 0 {vddl}
ren en_src en 10k
vt0 t0_src 0 0
vt4 t4_src 0 {vddl}
rt0 t0_src trim0 10k
rt1 t0_src trim1 10k
rt2 t0_src trim2 10k
rt3 t0_src trim3 10k
rt4 t4_src trim4 10k
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en trim0 trim1 trim2 trim3 trim4 vref clk ready shuteye_osc

* Each up-shifter's latch starts in the state of its pin. Left free, the en
* shifter's latch could settle disabled while the rest of the loop is held,
* and the operating point failed in every stepping method at ss and ff.
.ic v(xosc.xup_en.x)={vdd} v(xosc.xup_en.xb)=0
.ic v(xosc.xup_trim0.x)=0 v(xosc.xup_trim0.xb)={vdd}
.ic v(xosc.xup_trim1.x)=0 v(xosc.xup_trim1.xb)={vdd}
.ic v(xosc.xup_trim2.x)=0 v(xosc.xup_trim2.xb)={vdd}
.ic v(xosc.xup_trim3.x)=0 v(xosc.xup_trim3.xb)={vdd}
.ic v(xosc.xup_trim4.x)={vdd} v(xosc.xup_trim4.xb)=0

* q and both ramps start at 0, and the last count stage is set so that the
* gate is open
.ic v(xosc.q)=0 v(xosc.icha)=0 v(xosc.ichb)=0 v(xosc.xgate.master3)=0 v(xosc.xgate.slave3)=0
* The clock gate's run latch and bias_up start high. Left free, they made
* the drift bench's operating point fail at tt, -20 C.
.ic v(xosc.run)={vdd} v(xosc.xgate.bias_up)={vdd}
* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vddl 0 clk_load

* ready load, one inverter input and a wire
xready_load ready_n ready vddl 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(vddl)

.control
* The rises from 0.02 ms set the period before the step (two periods or
* more, final from the second period after the enabled start, design notes,
* Shorter runs), the one in which the step lands and the two after it are
* compared with it, and the change of the three periods after those is
* printed as the settled change. Eleven rises fit in 0.45 ms down to 26 kHz.
let run = 0
while run < 2
  set name = small
  if run = 1
    set name = large
    alter @vdd[pwl] = [ 0 2.2 140u 2.2 141u 3.6 ]
  end
  tran 100n 0.45m 0 1u
  let half = v(vddl)[0]/2
  meas tran r1 when v(clk)=$&half rise=1 td=0.02m
  meas tran r2 when v(clk)=$&half rise=2 td=0.02m
  meas tran r3 when v(clk)=$&half rise=3 td=0.02m
  meas tran r4 when v(clk)=$&half rise=4 td=0.02m
  meas tran r5 when v(clk)=$&half rise=5 td=0.02m
  meas tran r6 when v(clk)=$&half rise=6 td=0.02m
  meas tran r7 when v(clk)=$&half rise=7 td=0.02m
  meas tran r8 when v(clk)=$&half rise=8 td=0.02m
  meas tran r9 when v(clk)=$&half rise=9 td=0.02m
  meas tran r10 when v(clk)=$&half rise=10 td=0.02m
  meas tran r11 when v(clk)=$&half rise=11 td=0.02m
  let rises = vector(11)
  let rises[0] = r1
  let rises[1] = r2
  let rises[2] = r3
  let rises[3] = r4
  let rises[4] = r5
  let rises[5] = r6
  let rises[6] = r7
  let rises[7] = r8
  let rises[8] = r9
  let rises[9] = r10
  let rises[10] = r11
  let before = 0
  let k = 0
  while k < 11
    if rises[k] < 0.14m
      let before = k + 1
    end
    let k = k + 1
  end
  let last = before - 1
  let reference = (rises[last] - rises[0])/last
  let landed = (rises[last + 1] - rises[last])/reference - 1
  let next = (rises[last + 2] - rises[last + 1])/reference - 1
  let third = (rises[last + 3] - rises[last + 2])/reference - 1
  let worst = 100*max(max(abs(landed), abs(next)), abs(third))
  let settled = 100*((rises[last + 6] - rises[last + 3])/3/reference - 1)
  echo "step_{$name}_pct = $&worst"
  echo "step_{$name}_settled_pct = $&settled"
  let run = run + 1
end
.endc
.end
