* TRANSIENT
* Three biquads with an envelope time constant near 40 ns settle below -80 dB in 0.6 us.
.control
set window_start = 0.6u
set window_stop = 1.6u
set window_tmax = 0.25n
set window_freqs = ( 15e6 45e6 )
.endc
.include window.spi

.control
* FIGURES
* The fundamental must agree with the AC gain of the trim search within 1 dB, since a
* railed or dead output can show a small H3/H1 made of numerical noise. Compression is
* that gain less the fundamental's, positive when the output falls short.
set distortion_figure = 0
set distortion_compression = 99
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let distortion_drive_deviation = abs(window_in[0]/0.05 - 1)
  let distortion_gain_db = db(window_out[0]/window_in[0])
  let distortion_gain_deviation = distortion_gain_db - ($trim_gain_15mhz_db)
  let distortion_hd3 = floor(100*db(window_out[1]/window_out[0]) + 0.5)/100
  echo "distortion_drive_deviation = $&distortion_drive_deviation"
  echo "distortion_gain_15mhz_db = $&distortion_gain_db"
  let distortion_compression = floor(100*(($trim_gain_15mhz_db) - distortion_gain_db) + 0.5)/100
  echo "distortion_gain_deviation_db = $&distortion_gain_deviation"
  if distortion_drive_deviation lt 0.02
    set distortion_compression = "$&distortion_compression"
  end
  if distortion_drive_deviation lt 0.02 and abs(distortion_gain_deviation) lt 1
    set distortion_figure = "$&distortion_hd3"
  end
end
echo "compression_db = $distortion_compression"
echo "hd3_dbc = $distortion_figure"
.endc
