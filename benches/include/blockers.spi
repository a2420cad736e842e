* OUT-OF-BAND THIRD-ORDER PRODUCT
* The deck drives tone 1 at 27 MHz and tone 2 at 39 MHz. Their product 2*27 - 39 lands at
* 15 MHz; it is referred to the pins by the filter's 15 MHz gain and the third-order
* intercept follows from a cubic law, IIP3 = sqrt(A27^2*A39/P15), in dBV peak differential.

* GAIN AT 15, 27 AND 39 MHZ, PIN TO OUTPUT
.control
save inp inn outp outn
setplot new
ac lin 3 15meg 39meg
let blockers_ac = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
let blockers_ac_wanted = blockers_ac[0]
let blockers_ac_low = blockers_ac[1]
let blockers_ac_high = blockers_ac[2]
set blockers_ac_wanted = "$&blockers_ac_wanted"
set blockers_ac_low = "$&blockers_ac_low"
set blockers_ac_high = "$&blockers_ac_high"
.endc

* TRANSIENT
.control
set window_start = 0.6u
set window_stop = 1.6u
set window_tmax = 0.5n
set window_freqs = ( 27e6 39e6 15e6 )
set window_sources = 1
.endc
.include window.spi

* DRIVE AT THE SOURCE
* Each blocker is read at the driver, ahead of the 1 kOhm resistors, against the 200 mVpp
* that defines the figure. The nominal is written here rather than taken from amp1 and
* amp2, so a deck that drives other levels fails the drive rows.
.control
let blockers_nominal_mvpp = 200
let blockers_drive_low_mvpp = 2e3*window_src[0]
let blockers_drive_high_mvpp = 2e3*window_src[1]
echo "blockers_drive_low_mvpp = $&blockers_drive_low_mvpp"
echo "blockers_drive_high_mvpp = $&blockers_drive_high_mvpp"
let blockers_drive_low_ratio = 0
let blockers_drive_high_ratio = 0
if $window_ok eq 1
  let blockers_drive_low_ratio = blockers_drive_low_mvpp/blockers_nominal_mvpp
  let blockers_drive_high_ratio = blockers_drive_high_mvpp/blockers_nominal_mvpp
end
echo "blockers_drive_low_ratio = $&blockers_drive_low_ratio"
echo "blockers_drive_high_ratio = $&blockers_drive_high_ratio"
.endc

* FIGURES
* Both blockers at the output must agree with the AC gain within 3 dB, and 15 MHz must
* pass at -20 dB or better, so a dead or railed filter gives no figure. The guard is wider
* than in the in-band benches because at ss_cold the pair compresses G1 of biquad 1 by
* about 1.9 dB.
.control
set blockers_figure = -99
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let blockers_level_mv = 1e3*sqrt(window_in[0]*window_in[1])
  let blockers_balance = abs(window_in[0]/window_in[1] - 1)
  let blockers_deviation_low = db(window_out[0]/window_in[0]) - db($blockers_ac_low)
  let blockers_deviation_high = db(window_out[1]/window_in[1]) - db($blockers_ac_high)
  let blockers_gain_db = db($blockers_ac_wanted)
  let blockers_product_in = window_out[2]/$blockers_ac_wanted
  let blockers_product_dbc = db(blockers_product_in/window_in[0])
  let blockers_iip3 = floor(100*db(sqrt(window_in[0]^2*window_in[1]/blockers_product_in)) + 0.5)/100
  echo "blockers_level_mv = $&blockers_level_mv"
  echo "blockers_balance = $&blockers_balance"
  echo "blockers_gain_15mhz_db = $&blockers_gain_db"
  echo "blockers_deviation_low_db = $&blockers_deviation_low"
  echo "blockers_deviation_high_db = $&blockers_deviation_high"
  echo "blockers_product_dbc = $&blockers_product_dbc"
  let blockers_valid = blockers_level_mv gt 1 and blockers_balance lt 0.02 and blockers_gain_db gt -20 and abs(blockers_deviation_low) lt 3 and abs(blockers_deviation_high) lt 3
  if blockers_valid
    set blockers_figure = "$&blockers_iip3"
  end
end
echo "iip3_oob_dbv = $blockers_figure"
.endc
