shuteye-clock settling from enable
.include circuits/shuteye_osc.spice

* supplies through 10 ohm, decoupled on chip
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en rises to vddl at 20 us through 10 kohm with a 1 us edge; code 16
ven en_src 0 pwl(0 0 20u 0 21u {vddl})
ren en_src en 10k
rt4 vddl trim4 10k
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en 0 0 0 0 trim4 vref clk ready shuteye_osc
* The run latch and q start at 0 by .ic. With the clock gate in, the disabled
* operating point failed every stepping method at tt.
.ic v(xosc.run)=0 v(xosc.q)=0
* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vddl 0 clk_load

* ready load, one inverter input and a wire
xready_load ready_n ready vddl 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(vddl) v(en)

.control
* The period 1 ms after en is compared with four periods from 1.25 ms, and
* late_change_pct compares the period at 1.1 ms with those, to show that it
* has stopped moving. Runs to 1.8 ms after en read 0.0008% between 1.4 and
* 1.8 ms at tt (design notes, Shorter runs). 1.5 ms holds the last window
* down to 26 kHz.
tran 100n 1.5m 0 1u
let half = v(vddl)[0]/2
meas tran t_en when v(en)=$&half rise=1
let t_check = t_en + 1m
let t_mid = t_en + 1.1m
let t_end = t_en + 1.25m

* first edges after en, for the start-up time and the first period
meas tran t_start when v(clk)=$&half rise=1 td=$&t_en
meas tran t_second when v(clk)=$&half rise=2 td=$&t_en
* period that follows 1 ms after the edge, and two late periods
meas tran t_a0 when v(clk)=$&half rise=1 td=$&t_check
meas tran t_a1 when v(clk)=$&half rise=2 td=$&t_check
meas tran t_b0 when v(clk)=$&half rise=1 td=$&t_mid
meas tran t_b4 when v(clk)=$&half rise=5 td=$&t_mid
meas tran t_c0 when v(clk)=$&half rise=1 td=$&t_end
meas tran t_c4 when v(clk)=$&half rise=5 td=$&t_end
let period_1ms = t_a1 - t_a0
let period_mid = (t_b4 - t_b0)/4
let period_final = (t_c4 - t_c0)/4
let error = 100*abs(period_1ms - period_final)/period_final
let late_change = 100*abs(period_mid - period_final)/period_final
let p1 = 1e6*period_1ms
let pf = 1e6*period_final
let start = 1e6*(t_start - t_en)
let first_error = 100*abs(t_second - t_start - period_final)/period_final
echo "error_pct = $&error"
echo "start_us = $&start"
echo "first_period_error_pct = $&first_error"
echo "late_change_pct = $&late_change"
echo "period_1ms_us = $&p1"
echo "period_final_us = $&pf"
.endc
.end
