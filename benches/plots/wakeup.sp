ASHEN wake-up after 1 ms in power-down, for the datasheet
.param amp1=0.05 f1=15e6 amp2=0 f2=1e6 code=5    $ 100 mVpp differential
.param pd0=0 pd1=0 pd2=0 tpd1=1u tpd2=1 td1=1.2u
.param thold=1m
.param tref_stop=3.7u                  $ reference tone settled from 2.9 us
.param tpace=1                         $ start of forced fine steps
.include ../include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../../spice/ashen.spice
.include ../include/tuner_reset.spi

.include ../include/wakeup.spi

.control
* WAVEFORMS FOR THE PLOT
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(pd) v(xdut.xcore.vp) vdiff cmout
echo "plot_release_s = $&trelease"
echo "plot_pp_ref = $pp_ref"
echo "plot_cm_ref = $cm_ref"

set plot_valid = 0
if $trim_ok eq 1 and $op_ok eq 1 and $reference_ok eq 1
  set plot_valid = 1
end
echo "plot_code = $trim_code"
echo "plot_valid = $plot_valid"
.endc

.end
