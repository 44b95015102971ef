* tia_jitter: output noise over the slope at the 1.65 mA threshold, avalanche edge of 13 mA, with and without the output load

.csparam supply = {vtia}

Vtia vdd 0 {vtia}
Ibias ibias 0 20u
Vsub sub! 0 0
Cin in 0 0.5p
Cout out 0 50f

* 0 to 13 mA in 1.5625 ns is a 1.25 ns 10-90 % rise, held 10 ns
Iin 0 in dc 0 ac 1 pwl(0 0 1n 0 2.5625n 13m 12.5625n 13m)

Xdut in out vdd 0 ibias tia

.control
op
let off = 1
let off = v(in) lt 0.2 | v(in) gt supply - 0.05
if off
  echo "tia_jitter: input off its working point, v(in) = $&v(in)"
  quit 1
end
set rest = "$&v(out)"

* threshold
dc Iin 1.65m 1.65m 1m
let vth = 0
let vth = v(out)
if vth le $rest
  echo "tia_jitter: 1.65 mA does not raise out above its rest level $rest V"
  quit 1
end
set threshold = "$&vth"

set noises = ( )
set sums = ( )
set slopes = ( )
set fits = ( )
set jitters = ( )

* the second pass runs with the 50 fF at out removed
foreach load 50f 0
  alter Cout $load

  * noise, ngspice total and own trapezoid sum
  noise v(out) Iin dec 100 10k 10g
  let sigma = 0
  let sigma = onoise_total
  if sigma le 0
    echo "tia_jitter: no output noise with $load at out"
    quit 1
  end
  set total = "$&sigma"
  setplot previous
  let power = onoise_spectrum^2
  let last = length(power) - 1
  let steps = (power[1,last] + power[0,last-1]) / 2 * (frequency[1,last] - frequency[0,last-1])
  let summed_uv = sqrt(mean(steps) * last) * 1e6
  set sums = ( $sums $&summed_uv )

  * slope at the threshold crossing, which comes within the ramp; the run stops at 4 ns, past every
  * crossing, because the extracted netlist takes about a minute a nanosecond at this step
  tran 1p 4n 0 1p
  let tcross = 0
  meas tran tcross when v(out) = $threshold rise=1
  if tcross le 0
    echo "tia_jitter: out never reaches $threshold V with $load at out"
    quit 1
  end
  let early = tcross - 2p
  let late = tcross + 2p
  let vearly = 0
  let vlate = 0
  meas tran vearly find v(out) at = $&early
  meas tran vlate find v(out) at = $&late
  let slope = (vlate - vearly) / (late - early) * 1e-9
  if slope le 0
    echo "tia_jitter: no rising slope at the crossing with $load at out"
    quit 1
  end

  * least squares over 20 ps either side
  let x = (time - tcross) * 1e9
  let window = (x ge -0.02) * (x le 0.02)
  let count = mean(window) * length(window)
  if count lt 20
    echo "tia_jitter: only $&count points within 20 ps of the crossing"
    quit 1
  end
  let sx = mean(window * x) * length(window)
  let sy = mean(window * v(out)) * length(window)
  let sxx = mean(window * x * x) * length(window)
  let sxy = mean(window * x * v(out)) * length(window)
  let fit = (count * sxy - sx * sy) / (count * sxx - sx * sx)

  let sigma_uv = $total * 1e6
  let jitter = $total / slope * 1e3
  set noises = ( $noises $&sigma_uv )
  set slopes = ( $slopes $&slope )
  set fits = ( $fits $&fit )
  set jitters = ( $jitters $&jitter )
end

* a value that could not be formed leaves its list short
if $#noises ne 2 | $#sums ne 2 | $#slopes ne 2 | $#fits ne 2 | $#jitters ne 2
  echo "tia_jitter: a figure of one of the two runs is missing"
  quit 1
end
echo "jitter_ps = $jitters[1]"
echo "noise_uv = $noises[1]"
echo "noise_sum_uv = $sums[1]"
echo "slope_v_per_ns = $slopes[1]"
echo "slope_fit_v_per_ns = $fits[1]"
echo "vth_v = $threshold"
echo "jitter_noload_ps = $jitters[2]"
echo "noise_noload_uv = $noises[2]"
echo "noise_sum_noload_uv = $sums[2]"
echo "slope_noload_v_per_ns = $slopes[2]"
echo "slope_fit_noload_v_per_ns = $fits[2]"
.endc
.end
