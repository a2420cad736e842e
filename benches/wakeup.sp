ASHEN wake-up after 1 ms in power-down
.param amp1=0.05 f1=15e6 amp2=0 f2=1e6 code=5    $ 100 mVpp differential
.param pd0=0 pd1=0 pd2=0 tpd1=1u tpd2=1 td1=1.2u
.param thold=1m
.param tref_stop=3.7u                  $ reference tone settled from 2.9 us
.param tpace=1                         $ start of forced fine steps
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_reset.spi

.control
set trim_bisect = 1
.endc
.include include/wakeup.spi

.end
