* DESENSITISATION
* The deck drives the wanted tone 1 at 15 MHz and the blocker as tone 2 at 1 MHz. The
* wanted gain is read with the blocker and again with amp2 at zero; the loss is the
* difference, positive when the blocker lowers the gain. The deck is left without its
* blocker.

* GAIN AT 15 MHZ, PIN TO OUTPUT
.control
save inp inn outp outn
setplot new
ac lin 3 1meg 15meg
let desense_ac = abs((v(outp) - v(outn))/(v(inp) - v(inn)))
let desense_ac_wanted = desense_ac[2]
set desense_ac_wanted = "$&desense_ac_wanted"
.endc

* WITH THE BLOCKER
* The window starts at 1 us because the blocker also moves the slow integrator zeros, and
* it holds one period of 1 MHz.
.control
set window_start = 1u
set window_stop = 2u
set window_tmax = 0.5n
set window_freqs = ( 15e6 1e6 )
set window_sources = 1
.endc
.include window.spi
.control
set desense_blocked_ok = $window_ok
let desense_blocked_out = window_out[0]
let desense_blocked_in = window_in[0]
let desense_blocker_in = window_in[1]
set desense_blocked_out = "$&desense_blocked_out"
set desense_blocked_in = "$&desense_blocked_in"
set desense_blocker_in = "$&desense_blocker_in"
.endc

* DRIVE AT THE SOURCE
* Both tones are read at the driver, ahead of the 1 kOhm resistors, against the 20 and
* 300 mVpp that define the figure. The nominals are written here rather than taken from
* amp1 and amp2, so a deck that drives other levels fails the drive rows.
.control
let desense_wanted_nominal_mvpp = 20
let desense_blocker_nominal_mvpp = 300
let desense_wanted_drive_mvpp = 2e3*window_src[0]
let desense_blocker_drive_mvpp = 2e3*window_src[1]
echo "desense_wanted_drive_mvpp = $&desense_wanted_drive_mvpp"
echo "desense_blocker_drive_mvpp = $&desense_blocker_drive_mvpp"
let desense_wanted_drive_ratio = 0
let desense_blocker_drive_ratio = 0
if $window_ok eq 1
  let desense_wanted_drive_ratio = desense_wanted_drive_mvpp/desense_wanted_nominal_mvpp
  let desense_blocker_drive_ratio = desense_blocker_drive_mvpp/desense_blocker_nominal_mvpp
end
echo "desense_wanted_drive_ratio = $&desense_wanted_drive_ratio"
echo "desense_blocker_drive_ratio = $&desense_blocker_drive_ratio"
alterparam amp2 = 0
reset
.endc

* REFERENCE WITHOUT IT
.include window.spi

* FIGURES
* The reference must agree with the AC gain within 1 dB and pass 15 MHz at -20 dB or
* better, and the blocker must reach the pins.
.control
set desense_figure = 99
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1 and $desense_blocked_ok eq 1
  let desense_wanted_mv = 2e3*window_in[0]
  let desense_blocker_mv = 2e3*$desense_blocker_in
  let desense_reference_db = db(window_out[0]/window_in[0])
  let desense_blocked_db = db($desense_blocked_out/$desense_blocked_in)
  let desense_deviation = desense_reference_db - db($desense_ac_wanted)
  let desense_drive_change = abs($desense_blocked_in/window_in[0] - 1)
  let desense_loss = floor(100*(desense_reference_db - desense_blocked_db) + 0.5)/100
  echo "desense_wanted_mvpp = $&desense_wanted_mv"
  echo "desense_blocker_mvpp = $&desense_blocker_mv"
  echo "desense_reference_db = $&desense_reference_db"
  echo "desense_blocked_db = $&desense_blocked_db"
  echo "desense_deviation_db = $&desense_deviation"
  echo "desense_drive_change = $&desense_drive_change"
  let desense_valid = desense_wanted_mv gt 2 and desense_blocker_mv gt 2*desense_wanted_mv and desense_drive_change lt 0.01 and desense_reference_db gt -20 and abs(desense_deviation) lt 1
  if desense_valid
    set desense_figure = "$&desense_loss"
  end
end
echo "desense_db = $desense_figure"
.endc
