* IN-BAND INTERMODULATION
* The deck drives tone 1 at 14.5 MHz and tone 2 at 15.5 MHz. Each third-order product
* (13.5 and 16.5 MHz) is read against its neighbouring tone at the output, and the larger
* of the two is the figure.

* GAIN AT THE TONES, PIN TO OUTPUT
.control
save inp inn outp outn
setplot new
ac lin 3 14.5meg 15.5meg
let intermod_ac = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
let intermod_ac_low = intermod_ac[0]
let intermod_ac_high = intermod_ac[2]
set intermod_ac_low = "$&intermod_ac_low"
set intermod_ac_high = "$&intermod_ac_high"
.endc

* TRANSIENT
* The 2 us window holds whole periods of both tones and both products.
* A 1 ns step, 60 points a period at 16.5 MHz, moves the figure by 0.01 dB against
* 0.5 ns at tt and ss_cold in half the time. The desense bench keeps 0.5 ns, since its
* 300 mVpp blocker read 0.6 dB more loss at ss_cold with 1 ns.
.control
set window_start = 0.6u
set window_stop = 2.6u
set window_tmax = 1n
set window_freqs = ( 14.5e6 15.5e6 13.5e6 16.5e6 )
set window_sources = 1
.endc
.include window.spi

* DRIVE AT THE SOURCE
* Each tone is read at the driver, ahead of the 1 kOhm resistors, against the 50 mVpp that
* defines the figure. The nominal is written here rather than taken from amp1 and amp2, so
* a deck that drives other levels fails the drive rows.
.control
let intermod_nominal_mvpp = 50
let intermod_drive_low_mvpp = 2e3*window_src[0]
let intermod_drive_high_mvpp = 2e3*window_src[1]
echo "intermod_drive_low_mvpp = $&intermod_drive_low_mvpp"
echo "intermod_drive_high_mvpp = $&intermod_drive_high_mvpp"
let intermod_drive_low_ratio = 0
let intermod_drive_high_ratio = 0
if $window_ok eq 1
  let intermod_drive_low_ratio = intermod_drive_low_mvpp/intermod_nominal_mvpp
  let intermod_drive_high_ratio = intermod_drive_high_mvpp/intermod_nominal_mvpp
end
echo "intermod_drive_low_ratio = $&intermod_drive_low_ratio"
echo "intermod_drive_high_ratio = $&intermod_drive_high_ratio"
.endc

* FIGURES
* Each tone at the output must agree with the AC gain within 1 dB and pass 15 MHz at
* -20 dB or better, so a dead, railed or compressed filter gives no figure.
.control
set intermod_figure = 0
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let intermod_tone_mv = 1e3*sqrt(window_in[0]*window_in[1])
  let intermod_balance = abs(window_in[0]/window_in[1] - 1)
  let intermod_deviation_low = db(window_out[0]/window_in[0]) - db($intermod_ac_low)
  let intermod_deviation_high = db(window_out[1]/window_in[1]) - db($intermod_ac_high)
  let intermod_gain_db = db(sqrt($intermod_ac_low*$intermod_ac_high))
  let intermod_low = floor(100*db(window_out[2]/window_out[0]) + 0.5)/100
  let intermod_high = floor(100*db(window_out[3]/window_out[1]) + 0.5)/100
  echo "intermod_tone_mv = $&intermod_tone_mv"
  echo "intermod_balance = $&intermod_balance"
  echo "intermod_gain_db = $&intermod_gain_db"
  echo "intermod_deviation_low_db = $&intermod_deviation_low"
  echo "intermod_deviation_high_db = $&intermod_deviation_high"
  echo "intermod_low_dbc = $&intermod_low"
  echo "intermod_high_dbc = $&intermod_high"
  let intermod_worst = intermod_low
  if intermod_high gt intermod_low
    let intermod_worst = intermod_high
  end
  let intermod_valid = intermod_tone_mv gt 1 and intermod_balance lt 0.02 and intermod_gain_db gt -20 and abs(intermod_deviation_low) lt 1 and abs(intermod_deviation_high) lt 1
  if intermod_valid
    set intermod_figure = "$&intermod_worst"
  end
end
echo "im3_inband_dbc = $intermod_figure"
.endc
