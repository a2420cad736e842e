* ngspice drops every $ reference from an include that opens with .control, so a
* comment comes first.
* DIFFERENTIAL DRIVE
.control
* The noise gain is solved with both of the fixture's AC sources active (+0.5 and -0.5), so
* inoise is referred to their differential drive. Scaling by that drive refers it to 1 V
* differential at the source, whatever the two AC values are.
save srcp srcn outp outn inoise_spectrum
setplot new
ac lin 1 15meg 15meg
let noise_drive = 0
let noise_drive = mag(v(srcp) - v(srcn))
set noise_drive = "$&noise_drive"

* NOISE, 10 TO 20 MHZ
* ngspice's inoise_total sums a power-law fit of each generator between points, which
* overflows to NaN for a generator near zero (an idle tuner cell), so the total is the
* trapezoidal integral of the input-referred spectrum itself. noise leaves the totals
* plot current, and the spectrum is the one before it.
setplot new
noise v(outp,outn) vt1p lin 201 10meg 20meg
setplot previous
let noise_input = 1
let noise_points = length(inoise_spectrum)
let noise_power = integ(inoise_spectrum*inoise_spectrum)
let noise_input = sqrt(noise_power[noise_points - 1])
let noise_span = real(frequency[noise_points - 1] - frequency[0])
echo "noise_points = $&noise_points"
let noise_uv = floor(1e7*noise_input*$noise_drive + 0.5)/10
echo "noise_drive = $noise_drive"

* FIGURES
set noise_figure = 99999
if $trim_ok eq 1 and $op_ok eq 1 and $noise_drive gt 0.5 and noise_points eq 201 and noise_span gt 9.99e6 and noise_span lt 10.01e6 and noise_input gt 0 and noise_input lt 1
  set noise_figure = "$&noise_uv"
end
echo "noise_uv = $noise_figure"
.endc
