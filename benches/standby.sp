shuteye-clock supply current with en low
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
* The run starts with the oscillator on, as osc does, because the operating point of the
* disabled state often failed to converge. en then falls at 50 us with a 1 us
* edge, and the current is averaged once the bias lines have discharged.
ven en_src 0 pwl(0 {vddl} 50u {vddl} 51u 0)
ren en_src en 10k
.ic v(xosc.q)=0 v(xosc.icha)=0 v(xosc.ichb)=0 v(xosc.xgate.master3)=0 v(xosc.xgate.slave3)=0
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

* The load has its own supply, so that vddl carries only the IP's leakage.
vload vload 0 {vddl}
* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vload 0 clk_load

* ready load, one inverter input and a wire
xready_load ready_n ready vload 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(en) i(vdd) i(vddl)

.control
tran 100n 0.3m 0 1u
meas tran idd_avg avg i(vdd) from=0.2m to=0.3m
meas tran iddl_avg avg i(vddl) from=0.2m to=0.3m
meas tran idd_early avg i(vdd) from=0.15m to=0.2m
meas tran clk_max max v(clk) from=0.1m to=0.3m
let idd = -1e9*idd_avg
let iddl = -1e9*iddl_avg
let itotal = idd + iddl
let early = -1e9*idd_early
echo "idd_off_na = $&idd"
echo "iddl_off_na = $&iddl"
echo "itotal_off_na = $&itotal"
echo "idd_off_early_na = $&early"
echo "clk_off_max_v = $&clk_max"
.endc
.end
