shuteye-clock oscillator at mid trim
.include circuits/shuteye_osc.spice
.param code=16

* supplies through 10 ohm, decoupled on chip
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* enable and trim pins at vddl levels through 10 kohm
* en is high from the start, and the operating point is solved with the latch
* and both capacitors held at 0 V and the clock gate's count at its end (open). The disabled state leaves nodes that only
* leakage defines, and its operating point often failed to converge.
ven en_src 0 {vddl}
ren en_src en 10k
.ic v(xosc.q)=0 v(xosc.icha)=0 v(xosc.ichb)=0 v(xosc.xgate.master3)=0 v(xosc.xgate.slave3)=0
* The clock gate's run latch and bias_up start high. Left free, they made
* the drift bench's operating point fail at tt, -20 C.
.ic v(xosc.run)={vdd} v(xosc.xgate.bias_up)={vdd}
* Each up-shifter's latch starts in the state of its pin. Left free while
* the rest of the loop is held, the en shifter's latch made the operating
* point at ff fail every stepping method.
.ic v(xosc.xup_en.x)={vdd} v(xosc.xup_en.xb)=0
.ic v(xosc.xup_trim0.x)={vdd*(floor(code/1)-2*floor(code/2))} v(xosc.xup_trim0.xb)={vdd*(1-(floor(code/1)-2*floor(code/2)))}
.ic v(xosc.xup_trim1.x)={vdd*(floor(code/2)-2*floor(code/4))} v(xosc.xup_trim1.xb)={vdd*(1-(floor(code/2)-2*floor(code/4)))}
.ic v(xosc.xup_trim2.x)={vdd*(floor(code/4)-2*floor(code/8))} v(xosc.xup_trim2.xb)={vdd*(1-(floor(code/4)-2*floor(code/8)))}
.ic v(xosc.xup_trim3.x)={vdd*(floor(code/8)-2*floor(code/16))} v(xosc.xup_trim3.xb)={vdd*(1-(floor(code/8)-2*floor(code/16)))}
.ic v(xosc.xup_trim4.x)={vdd*(floor(code/16)-2*floor(code/32))} v(xosc.xup_trim4.xb)={vdd*(1-(floor(code/16)-2*floor(code/32)))}
vt0 t0_src 0 {vddl*(floor(code/1)-2*floor(code/2))}
vt1 t1_src 0 {vddl*(floor(code/2)-2*floor(code/4))}
vt2 t2_src 0 {vddl*(floor(code/4)-2*floor(code/8))}
vt3 t3_src 0 {vddl*(floor(code/8)-2*floor(code/16))}
vt4 t4_src 0 {vddl*(floor(code/16)-2*floor(code/32))}
rt0 t0_src trim0 10k
rt1 t1_src trim1 10k
rt2 t2_src trim2 10k
rt3 t3_src trim3 10k
rt4 t4_src trim4 10k

* always-on reference through its source impedance
vref vref_src 0 0.6
rref vref_src vref 100k

xosc vdd vddl 0 en trim0 trim1 trim2 trim3 trim4 vref clk ready shuteye_osc

* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vddl 0 clk_load

* ready load, one inverter input and a wire
xready_load ready_n ready vddl 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(vddl) v(vref) i(vdd) i(vddl)

.control
* With the bias solved at the operating point, the period is final from the
* first cycles, so the window of eight periods begins at 0.05 ms.
* window_change_pct compares its two halves to keep that true. A run of
* 0.55 ms holds the window down to 18 kHz, and below that the measures fail.
* The 1 us step limit only thins the points along the ramps.
tran 100n 0.55m 0 1u
let half = v(vddl)[0]/2
meas tran t_first when v(clk)=$&half rise=1 td=0.05m
meas tran t_middle when v(clk)=$&half rise=5 td=0.05m
meas tran t_last when v(clk)=$&half rise=9 td=0.05m
meas tran clk_avg avg v(clk) from=$&t_first to=$&t_last
meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_last
meas tran iddl_avg avg i(vddl) from=$&t_first to=$&t_last
meas tran vref_max max v(vref) from=$&t_first to=$&t_last
meas tran vref_min min v(vref) from=$&t_first to=$&t_last
let freq = 8/(t_last - t_first)/1e3
let duty = 100*clk_avg/v(vddl)[0]
let idd = -1e6*idd_avg
let iddl = -1e6*iddl_avg
let itotal = idd + iddl
let above = vref_max - 0.6
let below = 0.6 - vref_min
let dip = 1e3*(above + below + abs(above - below))/2
let early = t_middle - t_first
let late = t_last - t_middle
let change = 100*abs(late - early)/early
echo "freq_khz = $&freq"
echo "duty_pct = $&duty"
echo "idd_ua = $&idd"
echo "iddl_ua = $&iddl"
echo "itotal_ua = $&itotal"
echo "vref_dip_mv = $&dip"
echo "window_change_pct = $&change"
.endc
.end
