Stand-in blocker pair with tone 2 at 38 MHz in place of 39 MHz
* expect iip3_oob_dbv -99 -99
* expect blockers_drive_low_ratio 0.996 1.002
* expect blockers_drive_high_ratio 0 0.001
.param vdd=1.8
.param standin_f0=27.75e6 standin_step=0.17 standin_offset=0 standin_ratio=72 standin_rnoise=1
.param standin_cm=0 standin_cubic=0 standin_gain=1 standin_badcode=-1
.param amp1=0.1 f1=27meg td1=0 amp2=0.1 f2=38meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../../benches/include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen standin_incubic=-2
.include standin.spi

.include ../../benches/include/trim.spi
.include ../../benches/include/opcheck.spi
.include ../../benches/include/blockers.spi
.end
