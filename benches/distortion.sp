ASHEN third harmonic at the trimmed code

* The fixture drives amp1 as the peak differential amplitude, so 50 mV gives 100 mVpp.
.param amp1=0.05 f1=15meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include include/fixture.spi
.include ../spice/ashen.spice

.include include/trim.spi
.include include/opcheck.spi

* TRANSIENT
* Three biquads with an envelope time constant near 40 ns settle below -80 dB in 0.6 us.
.control
set window_start = 0.6u
set window_stop = 1.6u
set window_tmax = 0.25n
set window_freqs = ( 15e6 45e6 )
.endc
.include include/window.spi

.control
* FIGURES
* The fundamental must agree with the AC gain of the trim search, since a railed or dead
* output can show a small H3/H1 made of numerical noise.
set distortion_figure = 0
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let distortion_drive_error = abs(window_in[0]/0.05 - 1)
  let distortion_gain_db = db(window_out[0]/window_in[0])
  let distortion_gain_error = distortion_gain_db - ($trim_gain_15mhz_db)
  let distortion_hd3 = floor(100*db(window_out[1]/window_out[0]) + 0.5)/100
  echo "distortion_drive_error = $&distortion_drive_error"
  echo "distortion_gain_15mhz_db = $&distortion_gain_db"
  echo "distortion_gain_error_db = $&distortion_gain_error"
  if distortion_drive_error lt 0.02 and abs(distortion_gain_error) lt 2
    set distortion_figure = "$&distortion_hd3"
  end
end
echo "hd3_dbc = $distortion_figure"
.endc
.end
