* TRANSIENT
.control
set window_start = 0.6u
set window_stop = 1.6u
set window_tmax = 0.5n
set window_freqs = ( 15e6 45e6 )
.endc
.include window.spi

.control
* FIGURES
set power_figure = 99
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let power_value = floor(1e5*@vdd[dc]*window_idd + 0.5)/100
  let power_gain_db = db(window_out[0]/window_in[0])
  let power_hd3_db = db(window_out[1]/window_out[0])
  echo "power_gain_15mhz_db = $&power_gain_db"
  echo "power_hd3_dbc = $&power_hd3_db"
  set power_figure = "$&power_value"
end
echo "power_mw = $power_figure"
.endc
