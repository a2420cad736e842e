ASHEN in-band two-tone spot check, trimmed code

* 14.5 and 15.5 MHz at 100 mVpp each. The 2 us window holds whole periods of both
* tones and of the third-order products at 13.5 and 16.5 MHz.
.param amp1=0.05 f1=14.5meg td1=0 amp2=0.05 f2=15.5meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../../spice/ashen.spice
.include ../include/tuner_reset.spi

.include ../include/trim.spi
.include ../include/opcheck.spi

.control
set window_start = 0.6u
set window_stop = 2.6u
set window_tmax = 0.25n
set window_freqs = ( 14.5e6 15.5e6 13.5e6 16.5e6 )
.endc
.include ../include/window.spi

* FIGURES
.control
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let record_fund_low_v = window_out[0]
  let record_fund_high_v = window_out[1]
  let record_im3_low_v = window_out[2]
  let record_im3_high_v = window_out[3]
  let record_im3_low_dbc = db(window_out[2]/window_out[0])
  let record_im3_high_dbc = db(window_out[3]/window_out[1])
  echo "record_fund_low_v = $&record_fund_low_v"
  echo "record_fund_high_v = $&record_fund_high_v"
  echo "record_im3_low_v = $&record_im3_low_v"
  echo "record_im3_high_v = $&record_im3_high_v"
  echo "record_im3_low_dbc = $&record_im3_low_dbc"
  echo "record_im3_high_dbc = $&record_im3_high_dbc"
else
  echo "record_failed = 1"
end
.endc
.end
