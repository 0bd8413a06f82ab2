shuteye-clock start-up with vref arriving 100 us after en
.include circuits/shuteye_osc.spice
.include benches/startup_rig.spice

* supply up from the start, en at 10 us while vref is 0 V, vref 100 us later
vsupply vdd_drive 0 {vdd}
ven en_drive 0 pwl(0 0 10u 0 11u {vddl})
vref vref_src 0 pwl(0 0 110u 0 111u 0.6)

* clk load, four flip-flop clock pins
* Each flip-flop's slave latch starts at 0 by .ic. Left free, the four latches
* leave the operating point a choice of states, and it failed in about one
* mismatch sample in ten. A reset pulse instead put a breakpoint in the run,
* after which runs at -20 C stopped with 'timestep too small'.
* The run latch and q start at 0 by .ic. With the clock gate in, the disabled
* operating point failed every stepping method at tt.
.ic v(xosc.run)=0 v(xosc.q)=0 v(xff1.net5)=0 v(xff2.net5)=0 v(xff3.net5)=0 v(xff4.net5)=0
xff1 q1 qn1 clk qn1 vddl vddl 0 sg13g2_dfrbp_1
xff2 q2 qn2 clk qn2 vddl vddl 0 sg13g2_dfrbp_1
xff3 q3 qn3 clk qn3 vddl vddl 0 sg13g2_dfrbp_1
xff4 q4 qn4 clk qn4 vddl vddl 0 sg13g2_dfrbp_1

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
