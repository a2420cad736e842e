* TRANSIENT
* Three biquads with an envelope time constant near 40 ns settle below -80 dB in 0.6 us,
* and the 1 us window holds one period of 1 MHz.
.control
set window_start = 0.6u
set window_stop = 1.6u
set window_tmax = 0.5n
set window_freqs = ( 1e6 15e6 )
.endc
.include window.spi

.control
* FIGURES
set tones_figure = 0
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let tones_drive_deviation = vecmax(abs(window_in/0.05 - 1))
  let tones_gain_db = db(window_out[1]/window_in[1])
  let tones_selectivity = floor(100*db(window_out[1]/window_out[0]) + 0.5)/100
  echo "tones_drive_deviation = $&tones_drive_deviation"
  echo "tones_gain_15mhz_db = $&tones_gain_db"
  if tones_drive_deviation lt 0.02 and tones_gain_db ge -20
    set tones_figure = "$&tones_selectivity"
  end
end
echo "selectivity_db = $tones_figure"
.endc
