shuteye-clock comparator delay on the real ramp

* supply, core at mid trim
vsup vdd 0 {vdd}
vgnd vss 0 0
xcore vdd vss vdd vss vss vss vss vdd vbp vbc vbcm icha ichb shuteye_core

* reference, 0.6 V through 100 kohm
vref vref_src vss 0.6
rref vref_src vref 100k
xw1 vref vss cparasitic c=20f

* enable and capacitor release at the supply level
* These are plain PWL sources, set again for each supply in the loop. Sources
* scaled by v(vdd) in B elements made the operating point of the enabled core
* fail every stepping method at ff and 70 C.
venable enable_drive vss pwl(0 0 1u 0 1.05u {vdd})
renable enable_drive en 10k
vrelease release_drive vss pwl(0 {vdd} 2u {vdd} 2.05u 0)
rrelease release_drive release 10k

* Capacitor A is released by the bench and never reset, so out falls all the
* way even when the latch flips earlier. B is held by the latch.
xcapa icha release vss timing_cap
xcapb ichb rstb vss timing_cap

* comparator under test, loaded by the latch
xcmp vdd vss vbp vbc vbcm vref icha set_n comparator
xw2 set_n vss cparasitic c=5f
vreset reset_level vss {vdd}
rreset reset_level reset_n 100k
xlatch vdd vss en set_n reset_n q rsta rstb sr_latch
xw3 q vss cparasitic c=5f
xw4 rsta vss cparasitic c=2f

.save v(icha) v(set_n) v(q) v(release) v(vdd)

.control
foreach supply 2.2 3.6
  alter vsup dc=$supply
  alter vreset dc=$supply
  alter @venable[pwl] = [ 0 0 1u 0 1.05u $supply ]
  alter @vrelease[pwl] = [ 0 $supply 2u $supply 2.05u 0 ]
  tran 5n 24u

  let half = $supply / 2
  let t_release = -1
  let t_cross = -1
  let t_out = -1
  let t_q = -1
  meas tran t_release when v(release)=half fall=1
  meas tran t_cross when v(icha)=0.6 rise=1
  meas tran t_out when v(set_n)=half fall=1
  meas tran t_q when v(q)=half rise=1
  if t_release < 0 or t_cross < 0 or t_out < 0 or t_q < 0
    echo measure failed at vdd = $supply
    quit 1
  end
  if t_cross < t_release or t_out < t_cross or t_q < t_cross
    echo edges out of order at vdd = $supply
    quit 1
  end

  * Vectors die with their plot, so the figures move to variables.
  let td = (t_out - t_cross) * 1e6
  let tq = (t_q - t_cross) * 1e6
  let half_period = (t_out - t_release) * 1e6
  set td_$supply = "$&td"
  set tq_$supply = "$&tq"
  set half_$supply = "$&half_period"
end

echo td_2v2_us = $td_2.2
echo td_3v6_us = $td_3.6
echo tq_2v2_us = $tq_2.2
echo tq_3v6_us = $tq_3.6
echo half_period_2v2_us = $half_2.2
echo half_period_3v6_us = $half_3.6
let change = 200 * ($td_3.6 - $td_2.2) / ($half_2.2 + $half_3.6)
echo td_change_pct = $&change
.endc

.end
