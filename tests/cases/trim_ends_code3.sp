Halving trim search from both ends, best code 3 below the middle and its nearer neighbour above
* expect trim_fc_code0 22.930 22.976
* expect trim_fc_code15 6.459 6.472
* expect trim_code 3 3
* expect trim_fc_code3 15.15 15.25
.param vdd=1.8
.param standin_f0=22.952e6 standin_step=0.17 standin_offset=0 standin_ratio=72 standin_rnoise=1
.param standin_cm=0 standin_cubic=0 standin_gain=1 standin_badcode=-1
.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../../benches/include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include standin.spi

.control
set trim_bisect = 1
set trim_ends = 1
.endc
.include ../../benches/include/trim.spi
.end
