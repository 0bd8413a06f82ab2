shuteye-clock start-up from a supply ramp with vref present
.include circuits/shuteye_osc.spice
.include benches/startup_rig.spice

* vref first, then vdd ramps from 0 V over 100 us with en held high at vddl
vsupply vdd_drive 0 pwl(0 0 100u {vdd})
ven en_drive 0 {vddl}
vref vref_src 0 0.6

* clk load, the four clock pins as their capacitance
* With the flip-flops in place ngspice stopped on 'timestep too small' while
* vdd was low (ss, -20 C), and the operating point at vdd = 0 V failed.
xwff clk 0 cparasitic c=12f

.control
* Four periods are counted from 0.28 ms. A clk that has stopped, or runs
* below about 16 kHz, fails the measure, and that voids the run.
tran 100n 0.6m 0 1u
let half = v(vddl)[length(v(vddl)) - 1]/2
meas tran t_first when v(clk)=$&half rise=1 td=0.28m
meas tran t_last when v(clk)=$&half rise=5 td=0.28m
let freq = 4/(t_last - t_first)/1e3
echo "freq_khz = $&freq"

* first clk edge from the start of the supply ramp
meas tran t_start when v(clk)=$&half rise=1
let start = 1e6*t_start
echo "start_us = $&start"
.endc
.end
