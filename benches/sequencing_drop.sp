shuteye-clock vddl dropping while the oscillator runs
.include circuits/shuteye_osc.spice

* supplies through 10 ohm, decoupled on chip; vddl falls to 0 V from 100 us
* With a 1 us fall the reference's PNP stopped the run with 'timestep too
* small' 15 us later (ss), so vddl falls over 10 us, as a switched-off
* domain would.
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 pwl(0 {vddl} 100u {vddl} 110u 0)
rvddl vddl_src vddl 10
cvddl vddl 0 100p

.csparam vdd_level={vdd}

* en high and code 16 from the vddl domain through 10 kohm, falling with it
* The run starts enabled with the latch and both capacitors at 0 V, as osc does.
ven en_src 0 pwl(0 {vddl} 100u {vddl} 110u 0)
ren en_src en 10k
rt0 0 trim0 10k
rt1 0 trim1 10k
rt2 0 trim2 10k
rt3 0 trim3 10k
vt4 t4_src 0 pwl(0 {vddl} 100u {vddl} 110u 0)
rt4 t4_src trim4 10k
.ic v(xosc.q)=0 v(xosc.icha)=0 v(xosc.ichb)=0
* The clock gate's run latch and bias_up start high. Left free, they made
* the drift bench's operating point fail at tt, -20 C.
.ic v(xosc.run)={vdd} v(xosc.xgate.bias_up)={vdd}
* Each up-shifter's latch starts in the state of its pin. Left free, the en
* shifter's latch could settle disabled while the rest of the loop is held,
* and the operating point failed in every stepping method at ss and ff.
.ic v(xosc.xup_en.x)={vdd} v(xosc.xup_en.xb)=0
.ic v(xosc.xup_trim0.x)=0 v(xosc.xup_trim0.xb)={vdd}
.ic v(xosc.xup_trim1.x)=0 v(xosc.xup_trim1.xb)={vdd}
.ic v(xosc.xup_trim2.x)=0 v(xosc.xup_trim2.xb)={vdd}
.ic v(xosc.xup_trim3.x)=0 v(xosc.xup_trim3.xb)={vdd}
.ic v(xosc.xup_trim4.x)={vdd} v(xosc.xup_trim4.xb)=0

* always-on reference through its source impedance
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en trim0 trim1 trim2 trim3 trim4 vref clk ready shuteye_osc

* clk load, the four clock pins as their capacitance and a wire
xwclk clk 0 cparasitic c=32f

* ready load, one inverter input as its capacitance and a wire
xwready ready 0 cparasitic c=13f

.save v(clk) v(vddl) v(xosc.en_vdd) v(xosc.dead) i(vdd) i(vddl)

.control
* The figures of the absent state come from 400 to 500 us, 300 us after
* vddl fell. clk must have run before the drop.
tran 100n 0.5m 0 1u
let half = v(vddl)[0]/2
meas tran t_running when v(clk)=$&half rise=2
meas tran idd_avg avg i(vdd) from=400u to=500u
meas tran iddl_avg avg i(vddl) from=400u to=500u
meas tran en_max max v(xosc.en_vdd) from=400u to=500u
meas tran en_min min v(xosc.en_vdd) from=400u to=500u
meas tran clk_max max v(clk) from=400u to=500u
meas tran clk_min min v(clk) from=400u to=500u
let en_half = $&vdd_level/2
meas tran t_cleared when v(xosc.en_vdd)=$&en_half fall=1 td=100u
let supply = $&vdd_level
let iabsent = 1e9*(abs(idd_avg) + abs(iddl_avg))
let en_high = abs(en_max)
let en_low = abs(en_min)
let en_absent = 100*(en_high + en_low + abs(en_high - en_low))/2/supply
let clk_high = abs(clk_max)
let clk_low = abs(clk_min)
let clk_absent = 1e3*(clk_high + clk_low + abs(clk_high - clk_low))/2
let cleared = 1e6*(t_cleared - 100u)
echo "iabsent_na = $&iabsent"
echo "en_absent_pct = $&en_absent"
echo "clk_absent_mv = $&clk_absent"
echo "clear_us = $&cleared"
.endc
.end
