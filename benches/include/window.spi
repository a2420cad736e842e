* Set window_start, window_stop, window_tmax and the list window_freqs, then include: it runs the transient and sets
* window_ok, window_out and window_in (peak amplitude of v(outp,outn) and v(inp,inn) at each listed frequency) and window_idd.
* window_out_cos, window_out_sin, window_in_cos and window_in_sin hold the two quadratures of each.
* With window_sources set as well, window_src holds the same for v(srcp,srcn), the fixture's driver ahead of
* its 1 kOhm resistors. It stays at zero where those nodes are missing.
.control
save outp outn inp inn vdd#branch
if $?window_sources
  save srcp srcn
end
set window_ok = 0

* TRANSIENT AND UNIFORM GRID
* linearize samples the window from tstart to tstop at tstep. The last point closes the
* window and is left out, so the sums run over whole periods exactly.
setplot new
tran 0.05n $window_stop $window_start $window_tmax
if $?window_sources
  linearize v(outp) v(outn) v(inp) v(inn) i(vdd) v(srcp) v(srcn)
else
  linearize v(outp) v(outn) v(inp) v(inn) i(vdd)
end
let window_points = length(time) - 1
let window_span = time[window_points] - time[0]
let window_time = time[0, window_points - 1]
let window_diff_out = v(outp)[0, window_points - 1] - v(outn)[0, window_points - 1]
let window_diff_in = v(inp)[0, window_points - 1] - v(inn)[0, window_points - 1]
let window_idd = -mean(i(vdd)[0, window_points - 1])
if $?window_sources
  let window_diff_src = v(srcp)[0, window_points - 1] - v(srcn)[0, window_points - 1]
end
if window_points gt 100 and abs(window_span/($window_stop - $window_start) - 1) lt 1e-6
  set window_ok = 1
end

* DFT AT EACH FREQUENCY
let window_count = 0
foreach window_freq $window_freqs
  let window_count = window_count + 1
end
* ngspice can't index a one-element vector, so list at least two frequencies.
let window_out = vector(window_count)
let window_in = vector(window_count)
let window_out_cos = vector(window_count)
let window_out_sin = vector(window_count)
let window_in_cos = vector(window_count)
let window_in_sin = vector(window_count)
let window_src = 0*vector(window_count)
let window_index = 0
foreach window_freq $window_freqs
  let window_periods = window_span*$window_freq
  if abs(window_periods - floor(window_periods + 0.5)) gt 1e-3
    set window_ok = 0
    echo "window_partial_period = $window_freq"
  end
  let window_phase = 2*pi*$window_freq*window_time
  let window_out_cos[window_index] = 2*mean(window_diff_out*cos(window_phase))
  let window_out_sin[window_index] = 2*mean(window_diff_out*sin(window_phase))
  let window_in_cos[window_index] = 2*mean(window_diff_in*cos(window_phase))
  let window_in_sin[window_index] = 2*mean(window_diff_in*sin(window_phase))
  let window_out[window_index] = sqrt(window_out_cos[window_index]^2 + window_out_sin[window_index]^2)
  let window_in[window_index] = sqrt(window_in_cos[window_index]^2 + window_in_sin[window_index]^2)
  if $?window_sources
    let window_src[window_index] = 2*sqrt(mean(window_diff_src*cos(window_phase))^2 + mean(window_diff_src*sin(window_phase))^2)
  end
  let window_index = window_index + 1
end
echo "window_valid = $window_ok"
.endc
