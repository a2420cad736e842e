Stand-in with 48 kOhm of input noise resistance shaped by a pole at 15 MHz
* expect noise_drive 1 1
* expect noise_uv 65.5 66.9
* 4kTR fp (atan(20/15) - atan(10/15)) over 10 to 20 MHz, with the source's flat 4kT 2k, gives 66.19 uV at 27 C.
.param vdd=1.8
.param standin_f0=27.75e6 standin_step=0.17 standin_offset=0 standin_ratio=72 standin_rnoise=48k
.param standin_cm=0 standin_cubic=0 standin_gain=1 standin_badcode=-1
.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../../benches/include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include standin.spi

* POLE ON THE NOISE RESISTANCE
* 48 kOhm with 0.221 pF puts the pole at 15.0 MHz.
cshape xdut.xcore.nz 0 0.221p

.include ../../benches/include/trim.spi
.include ../../benches/include/opcheck.spi
.include ../../benches/include/noise.spi
.end
