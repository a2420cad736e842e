ASHEN tuner relay oscillation at the trimmed code

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include include/fixture.spi

* SEARCH CONTROL, 1 ns edges
.param search=0 tsearch=200n
vsrch srch 0 pwl(0 0 {tsearch} 0 {tsearch+1n} {vdd*search})
vsrchb srchb 0 pwl(0 {vdd} {tsearch} {vdd} {tsearch+1n} {vdd*(1-search)})

xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 srch srchb cmp ashen_core
.include ../spice/ashen.spice

.include include/trim.spi
.include include/oscillation.spi
.end
