shuteye-clock power-up with vddl absent, then vddl arriving
.include circuits/shuteye_osc.spice

* vdd ramps from 0 V over 100 us, vddl follows at 400 us in 20 us
* With a 1 us edge on vddl, ngspice stopped at that edge at ss in one of 8
* samples ('timestep too small'); 20 us is still a fast regulator start.
* No .ic sits on the shifters, so they wake in whatever state the ramp leaves.
vdd vdd_src 0 pwl(0 0 100u {vdd})
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 pwl(0 0 400u 0 420u {vddl})
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en high and code 16, both taken from vddl through 10 kohm
ren vddl en 10k
rt0 0 trim0 10k
rt1 0 trim1 10k
rt2 0 trim2 10k
rt3 0 trim3 10k
rt4 vddl trim4 10k

* always-on reference through its source impedance
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en trim0 trim1 trim2 trim3 trim4 vref clk ready shuteye_osc

* clk load, the four clock pins as their capacitance and a wire
xwclk clk 0 cparasitic c=32f

* ready load, one inverter input as its capacitance and a wire
xwready ready 0 cparasitic c=13f

.save v(clk) v(vdd) v(vddl) v(xosc.en_vdd) i(vdd) i(vddl)

.control
* vddl is absent from 0 to 400 us, and the figures of that state come from
* 300 to 400 us, by when the sense has cleared a shifter that woke high.
* Four periods are counted from 0.8 ms to show that clk then starts.
tran 100n 1.1m 0 1u
meas tran idd_avg avg i(vdd) from=300u to=400u
meas tran iddl_avg avg i(vddl) from=300u to=400u
meas tran en_max max v(xosc.en_vdd) from=300u to=400u
meas tran en_min min v(xosc.en_vdd) from=300u to=400u
meas tran clk_max max v(clk) from=0 to=400u
meas tran clk_min min v(clk) from=0 to=400u
meas tran en_early max v(xosc.en_vdd) from=100u to=120u
let supply = v(vdd)[length(v(vdd)) - 1]
let iabsent = 1e9*(abs(idd_avg) + abs(iddl_avg))
let en_high = abs(en_max)
let en_low = abs(en_min)
let en_absent = 100*(en_high + en_low + abs(en_high - en_low))/2/supply
let en_woke = 100*en_early/supply
let clk_high = abs(clk_max)
let clk_low = abs(clk_min)
let clk_absent = 1e3*(clk_high + clk_low + abs(clk_high - clk_low))/2
echo "iabsent_na = $&iabsent"
echo "en_absent_pct = $&en_absent"
echo "en_woke_pct = $&en_woke"
echo "clk_absent_mv = $&clk_absent"

let half = v(vddl)[length(v(vddl)) - 1]/2
meas tran t_start when v(clk)=$&half rise=1 td=400u
meas tran t_first when v(clk)=$&half rise=1 td=0.8m
meas tran t_last when v(clk)=$&half rise=5 td=0.8m
let freq = 4/(t_last - t_first)/1e3
let start = 1e6*(t_start - 400u)
echo "freq_khz = $&freq"
echo "start_us = $&start"
.endc
.end
