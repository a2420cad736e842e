* WAKE-UP AFTER 1 MS IN POWER-DOWN
* The deck sets amp1, f1, code, tpd1, td1, thold, tref_stop and tpace, then places xdut.

* STEP PACING
* The hold runs at a TMAX of 1 us. At 50 ns, trapezoidal integration rang from step to
* step through the quiet hold and held Vp 2.5 mV high after 1 ms at ff_hot, where at
* 1 us it tracks gear. From shortly before the tone the breakpoints of this bench-only
* pulse, 2.5 ns apart, set the step. ngspice opens each interval at a tenth of it and
* then at most doubles the step, so the steps stay within 0.25 to 1 ns, the reference's
* TMAX.
vpace pace 0 pulse(0 1 {tpace} 2.5n 2.5n 2.5n 10n)
rpace pace 0 1k

* TIMES FOR THE CONTROL SECTION
.csparam tenable={tpd1}
.csparam trelease={tpd1 + thold}
.csparam ttone={tpd1 + thold - 200n}
.csparam tfine={tpd1 + thold - 300n}
.csparam tend={tpd1 + thold + 3u}
.csparam tref_end={tref_stop}
.csparam tref_mid={tref_stop - 0.4u}
.csparam tref_begin={tref_stop - 0.8u}
.csparam tperiod={1/f1}

.include opcheck.spi
.include trim.spi

.control

* REFERENCE, ENABLED THROUGHOUT
save v(outp) v(outn)
tran 1n $&tref_end 0 1n
let vdiff = v(outp) - v(outn)
let cmout = (v(outp) + v(outn))/2
meas tran ppearly pp vdiff from=$&tref_begin to=$&tref_mid > /dev/null
meas tran pplate pp vdiff from=$&tref_mid to=$&tref_end > /dev/null
meas tran cmearly avg cmout from=$&tref_begin to=$&tref_mid > /dev/null
meas tran cmlate avg cmout from=$&tref_mid to=$&tref_end > /dev/null
set reference_ok = 1
if abs(db(ppearly/pplate)) > 0.1
  set reference_ok = 0
end
if abs(cmearly - cmlate) > 2m
  set reference_ok = 0
end
if pplate < 10m
  set reference_ok = 0
end
set pp_ref = "$&pplate"
set cm_ref = "$&cmlate"

* ENABLED, 1 MS IN PD, RELEASE WITH THE TONE ALREADY RUNNING
alterparam pd1=1
alterparam tpd2=$&trelease
alterparam td1=$&ttone
alterparam tpace=$&tfine
reset
save v(outp) v(outn) v(xdut.xcore.vp) v(pd)
tran 10n $&tend 0 1u

let tprobe = tenable - 10n
meas tran vp_before_pd find v(xdut.xcore.vp) at=$&tprobe
let tprobe = trelease - 10n
meas tran vp_before_release find v(xdut.xcore.vp) at=$&tprobe

* AMPLITUDE WITHIN 1 DB, ONE-PERIOD WINDOWS IN QUARTER-PERIOD STEPS
let vdiff = v(outp) - v(outn)
let tlast = tend - tperiod
let tamp = 0
let twin = trelease - tperiod
while twin < tlast
  let twin_end = twin + tperiod
  meas tran ppwin pp vdiff from=$&twin to=$&twin_end > /dev/null
  if abs(db(ppwin/$pp_ref)) > 1
    let tamp = twin_end - trelease
  end
  let twin = twin + tperiod/4
end

* COMMON MODE WITHIN 30 MV, LAST SAMPLE OUTSIDE
let cmout = (v(outp) + v(outn))/2
let cmbad = abs(cmout - $cm_ref) gt 30m
let tcm = abs(maximum((time - trelease)*cmbad))

let wake_amp_us = 1e6*tamp
let wake_cm_us = 1e6*tcm
print wake_amp_us wake_cm_us
let wake_us = wake_amp_us
if wake_cm_us > wake_us
  let wake_us = wake_cm_us
end

* Settling in the last 0.5 us of the run can't be told from a filter that never wakes.
if wake_us > 1e6*(tend - trelease - 0.5u)
  let wake_us = 99
end
if $reference_ok = 0
  let wake_us = 99
end
if $op_ok = 0
  let wake_us = 99
end
if $trim_ok = 0
  let wake_us = 99
end
print wake_us
.endc
