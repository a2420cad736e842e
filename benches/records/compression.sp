ASHEN compression spot check at 15 MHz, trimmed code

* amp1 is the peak differential amplitude: 0.2 gives 400 mVpp.
.param amp1=0.2 f1=15meg td1=0 amp2=0 f2=15meg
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
set window_stop = 1.6u
set window_tmax = 0.25n
set window_freqs = ( 15e6 45e6 )
.endc
.include ../include/window.spi

* FIGURES
* Compression is the small-signal gain of the trim search less the large-signal one.
.control
if $trim_ok eq 1 and $op_ok eq 1 and $window_ok eq 1
  let record_input_vpp = 2*window_in[0]
  let record_gain_db = db(window_out[0]/window_in[0])
  let record_compression_db = ($trim_gain_15mhz_db) - record_gain_db
  let record_hd3_dbc = db(window_out[1]/window_out[0])
  echo "record_input_vpp = $&record_input_vpp"
  echo "record_small_gain_db = $trim_gain_15mhz_db"
  echo "record_gain_db = $&record_gain_db"
  echo "record_compression_db = $&record_compression_db"
  echo "record_hd3_dbc = $&record_hd3_dbc"
else
  echo "record_failed = 1"
end
.endc
.end
