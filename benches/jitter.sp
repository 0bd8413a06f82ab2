shuteye-clock period jitter at mid trim, an estimate from small-signal noise at the crossing

* ngspice has no noise analysis with KLU, so this deck goes back to the
* default sparse solver. Its log must say "Using SPARSE 1.3".
.option sparse
.param code=16

* supplies through 10 ohm, decoupled on chip
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 10
cvdd vdd 0 100p

* enable and trim pins through 10 kohm
ven en_src 0 {vdd}
ren en_src en 10k
vt0 t0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt0 t0_src trim0 10k
rt1 t1_src trim1 10k
rt2 t2_src trim2 10k
rt3 t3_src trim3 10k
rt4 t4_src trim4 10k

* reference through its source impedance
vref vref_src 0 0.6
rref vref_src vref 100k
xw1 vref 0 cparasitic c=20f

xcore vdd 0 en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb shuteye_core
xfilter vref vref_filtered 0 vref_filter

* ramp A held by sources, its charging current read through vsense
* The crossing is searched with voffset, a small number that keeps its
* digits when it passes through a control variable. hsense gives 1 V per A,
* so the noise of v(isense) is that of the current.
vramp ramp_base 0 dc 0.3 ac 1
voffset ramp ramp_base 0
vsense ramp icha 0
hsense isense 0 vsense 1
xcapa icha rsta 0 timing_cap
xcapb ichb rstb 0 timing_cap

* Ramp A rises while B is held in reset. The resets come from sources at
* that state because the latch flips at the crossing and, left connected,
* would release B, which has no DC level of its own.
vrsta rsta 0 0
vrstb rstb 0 {vdd}

* comparators and their latch load, as in the oscillator
xcmpa vdd 0 vbp vbc vbcm vref_filtered icha set_n comparator
xcmpb vdd 0 vbp vbc vbcm vref_filtered ichb reset_n comparator
xlatch vdd 0 en set_n reset_n q latch_rsta latch_rstb sr_latch
xw2 set_n 0 cparasitic c=5f
xw3 reset_n 0 cparasitic c=5f
xw4 q 0 cparasitic c=5f

.control
* Noise below 1 Hz, a record longer than one second, is counted as drift of
* the frequency and not as jitter.
set fmin = 1
set fmax = 1g
set points = 50
let dlnf = ln(10)/$points
set dlnf = "$&dlnf"

* charging current and ramp capacitance, mid-ramp
op
let ich = abs(i(vsense))
let half = v(vdd)/2
set ich = "$&ich"
set half = "$&half"
ac lin 1 1k 1k
let cramp = abs(imag(i(vsense)))/(2*pi*1k)
set cramp = "$&cramp"

* charging-current noise
noise v(isense) vramp dec $points $fmin $fmax 1
setplot previous
let current_psd = onoise_spectrum^2
set current_plot = $curplot

* voltage left on capacitor B when its reset lets go
noise v(ichb) vramp dec $points $fmin $fmax 1
let reset_rms = onoise_total
set reset_rms = "$&reset_rms"

* crossing: ramp level at which set_n passes mid-supply
* The first sweep starts at mid-ramp, whose operating point converges at
* every corner. From scratch, some levels near 0.5 V do not at ss.
alter vramp dc=0.6
set low = -0.3
set high = 0.1
foreach step 1e-4 1e-6 1e-8
  dc voffset $low $high $step
  let above = v(set_n) gt $half
  let k = floor(mean(above)*length(above) + 0.5)
  if k < 1 or k > length(above) - 1
    echo no crossing of set_n between $low and $high V
    quit 1
  end
  let y0 = v(set_n)[k-1]
  let y1 = v(set_n)[k]
  let x0 = v(ramp)[k-1] - 0.6
  let x1 = v(ramp)[k] - 0.6
  if y0 < $half or y1 > $half
    echo set_n is not monotonic near $&x0 V from vref
    quit 1
  end
  let offset = x0 + (x1 - x0)*(y0 - $half)/(y0 - y1)
  let low = offset - 5*$step
  let high = offset + 5*$step
  set offset = "$&offset"
  set low = "$&low"
  set high = "$&high"
end

* comparator noise at the crossing, referred to the ramp
alter voffset dc=$offset
noise v(set_n) vramp dec $points $fmin $fmax 1
setplot previous
let f = frequency
let gain = onoise_spectrum/inoise_spectrum
let filter_psd = (onoise_n.xfilter.xres.nr1/gain)^2
let source_psd = (onoise_rref/gain)^2
let vref_psd = filter_psd + source_psd
let comparator_psd = inoise_spectrum^2 - vref_psd

* Both resistors are 100 kohm, so the filter's rhigh, a kit device, must
* show about the noise of the plain source resistor. A silent one voids the run.
let filter_var = mean(filter_psd*f)*length(f)*$dlnf
let source_var = mean(source_psd*f)*length(f)*$dlnf
if filter_var < 0.25*source_var
  echo the filter resistor is silent in the noise analysis
  quit 1
end

* ramp timing
let slope = $ich/$cramp
let ramp_time = $cramp*(0.6 + $offset)/$ich

* Decision window of the comparator
* Past its two poles the comparator is a double integrator, y'' = g2 x, and
* the ramp drives it through its linear range: the input pair stays within
* its tanh range for the few tens of mV that the ramp covers before the
* output moves. So we take the window t* in which a ramp of this slope moves
* the output by half the supply, g2 k t*^3/6, and not the kHz-level pole of
* the balanced point, which the comparator has no time to settle into. The
* noise through that pole is printed as comparator_noise_balanced_uv.
* Referred to the input, the noise is averaged with weight (t* - s) over the
* window, a power response of 4(2 + x^2 - 2cos x - 2x sin x)/x^4 for
* x = 2 pi f t*, whose noise bandwidth is 2/(3 t*). The series replaces it
* at small x, where it cancels. g2 is read where the comparator still has
* gain, below the feedthrough.
let amplifies = gain gt 1
let g2 = vecmax(amplifies*gain*(2*pi*f)^2)
let window = (6*$half/(slope*g2))^(1/3)
let x = 2*pi*f*window
let near = x lt 0.5
let weight = near*(1 - x^2/18 + x^4/720) + (1 - near)*4*(2 + x^2 - 2*cos(x) - 2*x*sin(x))/x^4

* Above the window's corner the gain falls to a few and the referred noise
* rises with the output stage, which acts for less than the window. The
* input noise is held at its value at the corner from there on.
let inside = f lt 1/(2*pi*window)
let corner = floor(mean(inside)*length(f) + 0.5)
let comparator_held = inside*comparator_psd + (1 - inside)*comparator_psd[corner]
let comparator_var = mean(comparator_held*weight*f)*length(f)*$dlnf
let vref_var = mean(vref_psd*weight*f)*length(f)*$dlnf
let vref_input_var = mean(vref_psd*f)*length(f)*$dlnf
let balanced_var = mean(comparator_psd*(gain/gain[0])^2*f)*length(f)*$dlnf

* Charging-current noise integrated on the capacitor over one ramp
* Each frequency is weighted by the ramp's window, (sin(pi f T)/(pi f))^2,
* which holds for flicker as well as for white noise.
let kernel = (sin(pi*f*ramp_time)/(pi*f))^2
let charge_var = mean({$current_plot}.current_psd*kernel*f)*length(f)*$dlnf

* time errors of one half period, then of a period of two independent halves
let current_ns = 1e9*sqrt(charge_var)/$ich
let comparator_ns = 1e9*sqrt(comparator_var)/slope
let vref_ns = 1e9*sqrt(vref_var)/slope
let reset_ns = 1e9*$reset_rms/slope
let half_ns = sqrt(current_ns^2 + comparator_ns^2 + vref_ns^2 + reset_ns^2)
let period_ns = sqrt(2)*half_ns
let period = 2*(ramp_time + window)
let ppm = 1e-3*period_ns/period

let ich_na = 1e9*$ich
let cramp_pf = 1e12*$cramp
let slope_mv_us = 1e-3*slope
let offset_uv = 1e6*$offset
let period_us = 1e6*period
let window_us = 1e6*window
let bandwidth_khz = 1e-3*2/(3*window)
let comparator_uv = 1e6*sqrt(comparator_var)
let balanced_uv = 1e6*sqrt(balanced_var)
let vref_uv = 1e6*sqrt(vref_var)
let vref_input_uv = 1e6*sqrt(vref_input_var)
let filter_uv = 1e6*sqrt(filter_var)
let source_uv = 1e6*sqrt(source_var)
let reset_uv = 1e6*$reset_rms
let ramp_uv = 1e6*sqrt(charge_var)/$cramp
echo "charging_current_na = $&ich_na"
echo "ramp_cap_pf = $&cramp_pf"
echo "ramp_slope_mv_per_us = $&slope_mv_us"
echo "period_us = $&period_us"
echo "crossing_offset_uv = $&offset_uv"
echo "comparator_window_us = $&window_us"
echo "comparator_bandwidth_khz = $&bandwidth_khz"
echo "comparator_noise_uv = $&comparator_uv"
echo "comparator_noise_balanced_uv = $&balanced_uv"
echo "vref_noise_uv = $&vref_uv"
echo "vref_input_noise_uv = $&vref_input_uv"
echo "vref_filter_res_uv = $&filter_uv"
echo "vref_source_res_uv = $&source_uv"
echo "reset_noise_uv = $&reset_uv"
echo "ramp_noise_uv = $&ramp_uv"
echo "jitter_current_ns = $&current_ns"
echo "jitter_comparator_ns = $&comparator_ns"
echo "jitter_vref_ns = $&vref_ns"
echo "jitter_reset_ns = $&reset_ns"
echo "jitter_period_ns = $&period_ns"
echo "jitter_ppm = $&ppm"
.endc
.end
