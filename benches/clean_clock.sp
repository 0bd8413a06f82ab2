shuteye-clock clean clock at start and stop
.include circuits/shuteye_osc.spice
.csparam vddl_level={vddl}

* supplies through 10 ohm, decoupled on chip
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 100p
vddl vddl_src 0 {vddl}
rvddl vddl_src vddl 10
cvddl vddl 0 100p

* en rises at 20 us with a 100 ns edge through 10 kohm, code 16
* Each stop run moves the falling edge (10 ns) into the first clean high phase.
ven en_src 0 pwl(0 0 20u 0 20.1u {vddl} 10m {vddl} 10.00001m 0)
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

.save v(clk) v(ready) v(en)

.control
* Vectors made with let are gone once the next analysis makes its plot, so
* the figures carried from run to run are kept as variables.
let half = vddl_level/2
set half = $&half
set vddl_level = $&vddl_level

* start
* Two whole periods from the first clk edge after en. A runt or a short
* first period shows as a short phase here. 0.45 ms holds them down to 17 kHz.
tran 100n 0.45m 0 1u
meas tran t_en when v(en)=$half rise=1
meas tran r1 when v(clk)=$half rise=1 td=$&t_en
meas tran f1 when v(clk)=$half fall=1 td=$&r1
meas tran r2 when v(clk)=$half rise=2 td=$&t_en
meas tran f2 when v(clk)=$half fall=2 td=$&r1
meas tran r3 when v(clk)=$half rise=3 td=$&t_en
meas tran t_ready when v(ready)=$half rise=1
let period = (r3 - r1)/2
let phases = vector(4)
let phases[0] = f1 - r1
let phases[1] = r2 - f1
let phases[2] = f2 - r2
let phases[3] = r3 - f2
let start_phase = 100*vecmin(phases)/period
let start = 1e6*(r1 - t_en)
let skew = 1e9*abs(t_ready - r1)
echo "start_us = $&start"
echo "start_phase_min_pct = $&start_phase"
echo "ready_skew_ns = $&skew"
set t_en = $&t_en
set period = $&period
set first_rise = $&r1
set first_fall = $&f1
set phase_min = $&start_phase
set edges_max = 0

* stop
* en falls at 1, 50 and 99% of the first clean high phase. The phase must end
* as it would have, and no clk edge may follow. Each run ends 2.2 periods
* after the first edge, which holds the next edge of a stop that failed.
foreach share 1 50 99
  let t_cut = $first_rise + $share*($first_fall - $first_rise)/100 - 5n
  let t_cut_end = t_cut + 10n
  let stop_at = $first_rise + 2.2*$period
  alter @ven[pwl] = [ 0 0 20u 0 20.1u $vddl_level $&t_cut $vddl_level $&t_cut_end 0 ]
  tran 100n $&stop_at 0 1u
  meas tran t_fall when v(en)=$half fall=1
  meas tran s1 when v(clk)=$half rise=1 td=$t_en
  meas tran s_stop when v(clk)=$half fall=1 td=$&t_fall
  meas tran ready_low when v(ready)=$half fall=1 td=$&t_fall
  let high = 100*(s_stop - s1)/$period
  let wait = 1e6*(s_stop - t_fall)
  let ready_wait = 1e6*(ready_low - s_stop)
  let n = length(time)
  let above = v(clk) gt $half
  let late = time gt (s_stop + 50n)
  let step = above[1,n-1] - above[0,n-2]
  let rises = (step gt 0.5)*late[1,n-1]
  let edges = mean(rises)*length(rises)
  echo "stop_{$share}_high_pct = $&high"
  echo "stop_{$share}_wait_us = $&wait"
  echo "stop_{$share}_ready_us = $&ready_wait"
  echo "stop_{$share}_edges = $&edges"
  if high < $phase_min
    set phase_min = $&high
  end
  if edges > $edges_max
    set edges_max = $&edges
  end
end

echo "phase_min_pct = $phase_min"
echo "edges_after_stop = $edges_max"
.endc
.end
