shuteye-clock shut-down with vref lost before en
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
* en rises at 20 us and falls at 0.6 ms, each with a 100 ns edge. The run
* starts disabled, with the run latch and q at 0 by .ic as in the settle
* bench, because the enabled operating point failed at ss and ss_bcs.
ven en_src 0 pwl(0 0 20u 0 20.1u {vddl} 600u {vddl} 600.1u 0)
ren en_src en 10k
.ic v(xosc.run)=0 v(xosc.q)=0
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

* vref switched off first, stepped to 0 V at 0.5 ms in 1 us
vref vref_src 0 pwl(0 0.6 500u 0.6 501u 0)
rref vref_src vref 100k

xosc vdd vddl 0 en trim0 trim1 trim2 trim3 trim4 vref clk ready shuteye_osc

* clk and ready loads on their own supply, as in the standby bench
vload vload 0 {vddl}
* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vload 0 clk_load
xready_load ready_n ready vload 0 sg13g2_inv_1
xwready ready 0 cparasitic c=10f

.save v(clk) v(ready) v(en) i(vdd) i(vddl)

.control
* Current, clk and ready from 0.8 to 0.9 ms, 0.2 ms after en falls.
tran 100n 0.9m 0 1u
meas tran idd_avg avg i(vdd) from=0.8m to=0.9m
meas tran iddl_avg avg i(vddl) from=0.8m to=0.9m
meas tran clk_max max v(clk) from=0.8m to=0.9m
meas tran ready_max max v(ready) from=0.8m to=0.9m
meas tran clk_last when v(clk)=0.3 fall=last
let itotal = -1e9*(idd_avg + iddl_avg)
let clk_mv = 1e3*clk_max
let ready_mv = 1e3*ready_max
let stopped = 1e6*clk_last
echo "itotal_na = $&itotal"
echo "clk_mv = $&clk_mv"
echo "ready_mv = $&ready_mv"
echo "clk_stop_us = $&stopped"
.endc
.end
