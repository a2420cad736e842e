ASHEN automatic tuning, one search from reset, for the datasheet
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=0
.include ../include/fixture.spi
.param auto=1 tclk_on=1 trst=200n ttune=1u
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../../spice/ashen.spice
.include ../include/tuner_cosim.spi

* XSPICE devices cut trtol to 1 unless xtrtol says otherwise
.options xtrtol=7

.control
save done fail q0 q1 q2 q3 tune outp outn xdut.srch
tran 1n 62u 0 2n
let plot_supply = @vdd[dc]
let plot_code = floor(v(q0)/plot_supply + 0.5) + 2*floor(v(q1)/plot_supply + 0.5) + 4*floor(v(q2)/plot_supply + 0.5) + 8*floor(v(q3)/plot_supply + 0.5)
let plot_diff = v(outp) - v(outn)
meas tran plot_done_at when v(done)=0.9 rise=1
meas tran plot_kept find plot_code at=61u

* WAVEFORMS FOR THE PLOT
let plot_done_us = 1e6*plot_done_at
set wr_singlescale
set wr_vecnames
wrdata tuning.dat v(tune) v(xdut.srch) v(done) plot_code plot_diff
echo "plot_done_us = $&plot_done_us"
echo "plot_kept_code = $&plot_kept"
set plot_valid = 0
if plot_done_at gt 1u
  set plot_valid = 1
end
echo "plot_valid = $plot_valid"
.endc
.end
