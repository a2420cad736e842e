ASHEN power-down supply current
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=1 pd2=1 tpd1=2u tpd2=1 code=5
.param tpark=2m                        $ time in PD
.include include/fixture.spi
* AUTO high, so that only PD blocks TCLK, after a reset
.param auto=1 trst=200n tclk_on=1
.param tclock=2u                       $ TCLK toggles over the last tclock of PD, 64 periods
.param tclk_start={tpd1 + tpark - tclock}
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include ../build/synth/ashen_tuner.spice

.csparam tstop_pd={tpd1 + tpark}
.csparam twindow_begin={tpd1 + tpark/2}
.csparam twindow_mid={tpd1 + 3*tpark/4}
.csparam twindow_clock={tpd1 + tpark - tclock + 0.5u}

.include include/opcheck.spi

* Trapezoidal integration rings i(vdd) by tens of uA from step to step in the hold,
* which swamps a sub-uA average, so this deck integrates with gear.
* The synthesised logic makes each step slow, so the quiet hold may take steps of up to
* 10 us, which halves the time points against 1 us and leaves the current within 0.1 nA
* at tt and ff_hot. KLU, and no plain first iteration of the operating point, take off
* another quarter.
.options method=gear klu noopiter

.control

* ENABLED START, THEN PD
save i(vdd) v(outp) v(outn) v(xdut.xcore.vp) v(xdut.xcore.vpark)
tran 100n $&tstop_pd 0 10u

* At ff_hot the parked nodes and VPARK drift for about 0.5 ms, and the current
* with them. Two late windows are compared and the larger is kept, and a current
* that still rises between them fails.
meas tran iearly avg i(vdd) from=$&twindow_begin to=$&twindow_mid > /dev/null
meas tran ilate avg i(vdd) from=$&twindow_mid to=$&twindow_clock > /dev/null
meas tran iclock avg i(vdd) from=$&twindow_clock to=$&tstop_pd > /dev/null
let early_ua = -1e6*iearly
let late_ua = -1e6*ilate
let clock_ua = -1e6*iclock
print early_ua late_ua clock_ua
let current_ua = early_ua
if late_ua > current_ua
  let current_ua = late_ua
end
if clock_ua > current_ua
  let current_ua = clock_ua
end
if late_ua - early_ua > 0.02*late_ua + 0.01
  let current_ua = 99
end

if $op_ok = 0
  let current_ua = 99
end
print current_ua
.endc

.end
