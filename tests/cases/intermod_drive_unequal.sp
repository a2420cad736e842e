Stand-in intermodulation with tone 1 at 50 mVpp and tone 2 at 40 mVpp at the driver
* expect intermod_drive_low_mvpp 49.8 50.2
* expect intermod_drive_high_mvpp 39.8 40.2
* expect intermod_drive_low_ratio 0.996 1.004
* expect intermod_drive_high_ratio 0.796 0.804
* expect im3_inband_dbc 0 0
.param vdd=1.8
.param standin_f0=28.86e6 standin_step=0.17 standin_offset=0 standin_ratio=72 standin_rnoise=1
.param standin_cm=0 standin_cubic=0 standin_gain=1 standin_badcode=-1
.param amp1=0.025 f1=14.5meg td1=0 amp2=0.02 f2=15.5meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../../benches/include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen standin_incubic=-20
.include standin.spi

.include ../../benches/include/trim.spi
.include ../../benches/include/opcheck.spi
.include ../../benches/include/intermod.spi
.end
