ASHEN tuner logic on transistors: supply power while a search runs

* The synthesised netlist (sky130_fd_sc_hd, every cell on transistors) on its own
* supply, clocked at 32 MHz, with a 14.6 MHz oscillator standing in for the comparator.
* The average covers 2 us of the first trial window, the logic's busiest stretch, when
* the oscillator's counter and the timer both run.
.param tclk_period=31.25n tosc=68.5n
.include ../build/synth/ashen_tuner.spice

* PINS
vvddl vddl 0 {vdd}
vclk tclk 0 pulse(0 {vdd} 10n 0.2n 0.2n {tclk_period/2 - 0.2n} {tclk_period})
vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
vpd pd 0 0
vauto auto 0 {vdd}
vtune tune 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
vosc osc 0 pulse(0 {vdd} 0 0.5n 0.5n {tosc/2 - 0.5n} {tosc})
xlogic tclk rstn pd auto tune osc code0 code1 code2 code3 busy store write fail vddl 0 ashen_tuner

* 20 fF on each output for the always-on leaf's isolation gates
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
cbusy busy 0 20f
cstore store 0 20f
cwrite write 0 20f
cfail fail 0 20f

.control
save i(vvddl) busy
tran 0.1n 4u 0 1n
meas tran logic_busy_at when v(busy)=0.9 rise=1
meas tran logic_idle_a avg i(vvddl) from=150n to=290n
meas tran logic_search_a avg i(vvddl) from=1.8u to=3.8u
let logic_idle_uw = -1e6*logic_idle_a*@vvddl[dc]
let logic_power_mw = -1e3*logic_search_a*@vvddl[dc]
echo "logic_idle_uw = $&logic_idle_uw"
echo "logic_power_mw = $&logic_power_mw"
.endc
.end
