ASHEN out-of-band blocker pair at 27 and 39 MHz, trimmed code

* The fixture drives amp1 and amp2 as peak differential amplitudes, so 100 mV gives 200 mVpp.
.param amp1=0.1 f1=27meg td1=0 amp2=0.1 f2=39meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice

* KLU and no plain first iteration of the operating point: up to a third less time,
* figures within 0.1 dB, and no node of this deck is reached by capacitors alone
.options klu noopiter
.include include/tuner_reset.spi

.control
set trim_bisect = 1
.endc
.include include/trim.spi
.include include/opcheck.spi
.include include/blockers.spi
.end
