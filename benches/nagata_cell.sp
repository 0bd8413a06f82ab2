* nagata_cell: one Nagata cell against output length, ideal drive and rhigh feed

.param lin=1.5u

.subckt nagata_probe nin out vss lout=1u
* input device and its resistor
xm1 mid nin vss vss sg13_hv_nmos w=2u l={lin}
xr nin mid vss rhigh w=0.5u l=123.5u
* output device
xmk out mid vss vss sg13_hv_nmos w=2u l={lout}
.ends nagata_probe

* ideal drive, 1 uA per volt of vsw
vsw sw 0 0.09
vcas cas 0 0.5

gl0p45 0 nl0p45 sw 0 1u
xl0p45 nl0p45 dl0p45 0 nagata_probe lout=0.45u
vml0p45 cas dl0p45 0
gl0p6 0 nl0p6 sw 0 1u
xl0p6 nl0p6 dl0p6 0 nagata_probe lout=0.6u
vml0p6 cas dl0p6 0
gl1 0 nl1 sw 0 1u
xl1 nl1 dl1 0 nagata_probe lout=1u
vml1 cas dl1 0
gl1p5 0 nl1p5 sw 0 1u
xl1p5 nl1p5 dl1p5 0 nagata_probe lout=1.5u
vml1p5 cas dl1p5 0
gl2 0 nl2 sw 0 1u
xl2 nl2 dl2 0 nagata_probe lout=2u
vml2 cas dl2 0
gl3 0 nl3 sw 0 1u
xl3 nl3 dl3 0 nagata_probe lout=3u
vml3 cas dl3 0
gl5 0 nl5 sw 0 1u
xl5 nl5 dl5 0 nagata_probe lout=5u
vml5 cas dl5 0
gl10 0 nl10 sw 0 1u
xl10 nl10 dl10 0 nagata_probe lout=10u
vml10 cas dl10 0

* rhigh feed from the supply, about 26 Mohm
vfeed feed 0 {vdd}

xrl0p45 feed fl0p45 0 rhigh w=0.5u l=8030u
xfl0p45 fl0p45 el0p45 0 nagata_probe lout=0.45u
vfl0p45 cas el0p45 0
xrl0p6 feed fl0p6 0 rhigh w=0.5u l=8030u
xfl0p6 fl0p6 el0p6 0 nagata_probe lout=0.6u
vfl0p6 cas el0p6 0
xrl1 feed fl1 0 rhigh w=0.5u l=8030u
xfl1 fl1 el1 0 nagata_probe lout=1u
vfl1 cas el1 0
xrl1p5 feed fl1p5 0 rhigh w=0.5u l=8030u
xfl1p5 fl1p5 el1p5 0 nagata_probe lout=1.5u
vfl1p5 cas el1p5 0
xrl2 feed fl2 0 rhigh w=0.5u l=8030u
xfl2 fl2 el2 0 nagata_probe lout=2u
vfl2 cas el2 0
xrl3 feed fl3 0 rhigh w=0.5u l=8030u
xfl3 fl3 el3 0 nagata_probe lout=3u
vfl3 cas el3 0
xrl5 feed fl5 0 rhigh w=0.5u l=8030u
xfl5 fl5 el5 0 nagata_probe lout=5u
vfl5 cas el5 0
xrl10 feed fl10 0 rhigh w=0.5u l=8030u
xfl10 fl10 el10 0 nagata_probe lout=10u
vfl10 cas el10 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set lengths = ( l0p45 l0p6 l1 l1p5 l2 l3 l5 l10 )

foreach tc -20 27 70
  if $tc < 0
    set tag = cold
  else
    if $tc < 50
      set tag = room
    else
      set tag = hot
    end
  end
  option temp=$tc

  * peak curve, Iin 1 to 400 nA
  dc vsw 1m 0.4 1m
  set peak_$tag = $curplot
  let iin = v(sw)*1e-6
  wrdata nagata_peak_{$tag}.txt iin i(vml0p45) i(vml0p6) i(vml1) i(vml1p5) i(vml2) i(vml3) i(vml5) i(vml10)

  * drain sweep at Iin = 90 nA
  dc vcas 0.3 1.5 10m
  set drain_$tag = $curplot
  wrdata nagata_drain_{$tag}.txt i(vml0p45) i(vml0p6) i(vml1) i(vml1p5) i(vml2) i(vml3) i(vml5) i(vml10)

  * fed from the supply
  dc vfeed 2.2 3.6 10m
  set fed_$tag = $curplot
  wrdata nagata_fed_{$tag}.txt i(vfl0p45) i(vfl0p6) i(vfl1) i(vfl1p5) i(vfl2) i(vfl3) i(vfl5) i(vfl10)
end

* figures at 27 C
foreach lab $lengths
  setplot $peak_room
  let iout = i(vm$lab)
  let peak_iout = vecmax(iout)
  let index = 0
  while iout[index] < peak_iout
    let index = index + 1
  end
  let peak_iin = iin[index]*1e9
  let peak_iout = peak_iout*1e9
  echo peak_iin_na_$lab = $&peak_iin
  echo peak_iout_na_$lab = $&peak_iout

  * Both curves start at zero, so the search starts at 10 nA.
  let drift = {$peak_hot}.i(vm$lab) - {$peak_cold}.i(vm$lab)
  let last = length(drift) - 1
  let index = 9
  while index < last
    if drift[index]*drift[index + 1] <= 0
      let share = drift[index]/(drift[index] - drift[index + 1])
      let fixed_iin = (iin[index] + share*(iin[index + 1] - iin[index]))*1e9
      let fixed_iout = (iout[index] + share*(iout[index + 1] - iout[index]))*1e9
      echo fixed_iin_na_$lab = $&fixed_iin
      echo fixed_iout_na_$lab = $&fixed_iout
      let index = last
    end
    let index = index + 1
  end

  setplot $drain_room
  let idrain = i(vm$lab)
  let dibl = (idrain[120]/idrain[20] - 1)*100
  echo dibl_pct_per_volt_$lab = $&dibl

  setplot $fed_room
  let ifed = i(vf$lab)
  let fed_change = (vecmax(ifed) - vecmin(ifed))/ifed[80]*100
  echo fed_change_pct_$lab = $&fed_change
  let fed_temp = ({$fed_hot}.i(vf$lab)[80] - {$fed_cold}.i(vf$lab)[80])/ifed[80]*100
  echo fed_temp_pct_$lab = $&fed_temp
end
.endc
.end
