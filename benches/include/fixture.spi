* ASHEN bench fixture: the filter's drive and the tuner's pins; the deck places xdut
* The deck sets the parameters that drive.spi lists before including this file.
.include drive.spi

* TUNER PINS, 1 ns edges
* A deck that uses the tuner sets these after including this file.
* By default AUTO is low, TCLK is quiet and RSTN is high, so D[3:0] drive the arrays
* and the macro is the specified filter. RSTN is low until trst and TUNE pulses high
* for tune_width from ttune. TCLK runs from tclk_start when tclk_on is 1.
* A pulse source sets a breakpoint at every edge even at zero amplitude, so a quiet TCLK
* starts at 1 s and an unused RSTN edge sits there too: no edge inside any run.
.param auto=0 tclk_on=0 tclk_start=0 tclk_period=31.25n trst=-1 ttune=1 tune_width=100n
vauto auto 0 {vdd*auto}
vrstn rstn 0 pwl(0 {vdd*(trst < 0 ? 1 : 0)} {trst < 0 ? 1 : max(trst, 1n)} {vdd*(trst < 0 ? 1 : 0)} {(trst < 0 ? 1 : max(trst, 1n)) + 1n} {vdd})
vtune tune 0 pwl(0 0 {ttune} 0 {ttune + 1n} {vdd} {ttune + tune_width} {vdd} {ttune + tune_width + 1n} 0)
vtclk tclk 0 pulse(0 {vdd*tclk_on} {tclk_on > 0.5 ? tclk_start : 1} 1n 1n {tclk_period/2 - 1n} {tclk_period})
cdone done 0 50f
cfail fail 0 50f
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
