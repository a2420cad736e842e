ASHEN desensitisation by a 1 MHz blocker at the trimmed code

* The fixture drives amp1 and amp2 as peak differential amplitudes: a 20 mVpp wanted tone
* at 15 MHz and a 300 mVpp blocker at 1 MHz.
.param blocker=0.15
.param amp1=0.01 f1=15meg td1=0 amp2={blocker} f2=1meg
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
.include include/desense.spi
.end
