shuteye-clock start-up with vref arriving 100 us after en
.include circuits/shuteye_osc.spice
.include benches/startup_rig.spice

* supply up from the start, en at 10 us while vref is 0 V, vref 100 us later
vsupply vdd_drive 0 {vdd}
ven en_drive 0 pwl(0 0 10u 0 11u {vddl})
vref vref_src 0 pwl(0 0 110u 0 111u 0.6)

* The run latch and q start at 0 by .ic. With the clock gate in, the disabled
* operating point failed every stepping method at tt.
.ic v(xosc.run)=0 v(xosc.q)=0
* clk load: the clock inputs of four flip-flops and a wire
.include benches/clk_load.spice
xload clk vddl 0 clk_load

.control
* Four periods are counted from 0.28 ms. A clk that has stopped, or runs
* below about 16 kHz, fails the measure, and that voids the run. The 1 us
* step limit only thins the points along the ramps.
tran 100n 0.6m 0 1u
let half = v(vddl)[length(v(vddl)) - 1]/2
meas tran t_first when v(clk)=$&half rise=1 td=0.28m
meas tran t_last when v(clk)=$&half rise=5 td=0.28m
let freq = 4/(t_last - t_first)/1e3
echo "freq_khz = $&freq"
.endc
.end
