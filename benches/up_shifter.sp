shuteye-clock up-shifter over supply
.include circuits/up_shifter.spice

* supplies straight from their sources, so that their currents are the cell's own
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
.csparam vddl_level={vddl}

* in through 10 kohm with 1 us edges, high from 10 us to 40 us
vin in_src 0 pwl(0 0 10u 0 11u {vddl} 40u {vddl} 41u 0)
rin in_src in 10k

xdut vdd vddl 0 in out 0 up_shifter

* en's load, kept at the 30 fF of the enable gates that it drove before the clock
* gate took them over, which is more than the run latch's two gates and wire
xwout out 0 cparasitic c=30f

.save v(out) i(vdd) i(vddl)

.control
* Every supply of the sweep gets its own run, and the worst of each figure is kept.
* The held windows start 19 us after each edge, and delays count from the
* middle of the input edge.
let high_min = 1e3
let low_max = -1e3
let current_max = -1e3
let delay_max = 0
foreach supply 2.2 2.6 3.0 3.3 3.6
  alter vdd dc = $supply
  tran 20n 80u 0 200n
  meas tran out_high min v(out) from=30u to=40u
  meas tran out_low max v(out) from=60u to=80u
  meas tran idd_high avg i(vdd) from=30u to=40u
  meas tran iddl_high avg i(vddl) from=30u to=40u
  meas tran idd_low avg i(vdd) from=60u to=80u
  meas tran iddl_low avg i(vddl) from=60u to=80u
  let half = $supply/2
  meas tran t_rise when v(out)=$&half rise=1
  meas tran t_fall when v(out)=$&half fall=1
  let delay_rise = 1e6*(t_rise - 10.5u)
  let delay_fall = 1e6*(t_fall - 40.5u)
  if delay_rise > delay_max
    let delay_max = delay_rise
  end
  if delay_fall > delay_max
    let delay_max = delay_fall
  end
  let high = 100*out_high/$supply
  let low = 100*out_low/$supply
  let current_high = 1e9*(abs(idd_high) + abs(iddl_high))
  let current_low = 1e9*(abs(idd_low) + abs(iddl_low))
  echo "# vdd $supply V: out $&high % of vdd held high, $&low % held low, $&current_high nA high, $&current_low nA low"
  if high < high_min
    let high_min = high
  end
  if low > low_max
    let low_max = low
  end
  if current_high > current_max
    let current_max = current_high
  end
  if current_low > current_max
    let current_max = current_low
  end
end
echo "out_high_pct = $&high_min"
echo "out_low_pct = $&low_max"
echo "istatic_na = $&current_max"
echo "delay_us = $&delay_max"
.endc
.end
