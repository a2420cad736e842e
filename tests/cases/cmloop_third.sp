Stand-in common-mode loops, largest in the third biquad
* expect loop_gain 0.448 0.452
.param vdd=1.8
.param standin_offset=0 standin_ratio=78 standin_cm=0
.param standin_t1=0.2 standin_t2=0.1 standin_t3=0.45
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6 code=5
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.include ../../benches/include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include cmloop_standin.spi

.include ../../benches/include/opcheck.spi
.include ../../benches/include/cmloop.spi
.end
