ASHEN start-up from a supply ramp
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6 code=5
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param tramp=100n                      $ fast enough that the loop settles after the ramp
.param tsettled=6u                     $ steady-state run, no ramp
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_reset.spi

.csparam tramp_end={tramp}
.csparam tstop_ramp={tramp + 20u}
.csparam tsteady_end={tsettled}
.csparam tsteady_mid={tsettled - 1u}
.csparam tsteady_begin={tsettled - 2u}
.csparam vsupply={vdd}
.csparam vcommon={vdd/2}
.csparam vbit0={vdd*d0bit}
.csparam vbit1={vdd*d1bit}
.csparam vbit2={vdd*d2bit}
.csparam vbit3={vdd*d3bit}

.include include/opcheck.spi

.control

* STEADY STATE, SUPPLY ALREADY UP
save v(outp) v(outn) v(xdut.xcore.vp)
tran 10n $&tsteady_end 0 50n
let cmout = (v(outp) + v(outn))/2
meas tran vpearly avg v(xdut.xcore.vp) from=$&tsteady_begin to=$&tsteady_mid > /dev/null
meas tran vplate avg v(xdut.xcore.vp) from=$&tsteady_mid to=$&tsteady_end > /dev/null
meas tran cmearly avg cmout from=$&tsteady_begin to=$&tsteady_mid > /dev/null
meas tran cmlate avg cmout from=$&tsteady_mid to=$&tsteady_end > /dev/null
set steady_ok = 1
if abs(vpearly - vplate) > 1m
  set steady_ok = 0
end
if abs(cmearly - cmlate) > 1m
  set steady_ok = 0
end
set vp_steady = "$&vplate"
set cm_steady = "$&cmlate"

* RAMP FROM ZERO
* Every bench source that follows the supply (IREF supply, input common mode,
* tuning word) ramps with VDD. PD stays low.
alter @vdd[pwl] = [ 0 0 $&tramp_end $&vsupply ]
alter @vrefsup[pwl] = [ 0 0 $&tramp_end $&vsupply ]
alter @vcmsrc[pwl] = [ 0 0 $&tramp_end $&vcommon ]
alter @vd0[pwl] = [ 0 0 $&tramp_end $&vbit0 ]
alter @vd1[pwl] = [ 0 0 $&tramp_end $&vbit1 ]
alter @vd2[pwl] = [ 0 0 $&tramp_end $&vbit2 ]
alter @vd3[pwl] = [ 0 0 $&tramp_end $&vbit3 ]
save v(outp) v(outn) v(xdut.xcore.vp) v(vdd)
tran 1n $&tstop_ramp 0 20n

* LAST EXIT FROM 30 MV AROUND THE STEADY STATE
let vsupply_start = v(vdd)[0]
let cmout = (v(outp) + v(outn))/2
let vpbad = abs(v(xdut.xcore.vp) - $vp_steady) gt 30m
let cmbad = abs(cmout - $cm_steady) gt 30m
* Both maxima are at least zero, and abs only turns -0 into 0.
let tvp = maximum((time - tramp_end)*vpbad)
let tcm = maximum((time - tramp_end)*cmbad)
let start_vp_us = abs(1e6*tvp)
let start_cm_us = abs(1e6*tcm)
print start_vp_us start_cm_us
let start_us = 0
if start_vp_us > start_us
  let start_us = start_vp_us
end
if start_cm_us > start_us
  let start_us = start_cm_us
end

* Settling in the last 5 us of the run can't be told from a stuck bias loop.
if start_us > 1e6*(tstop_ramp - tramp_end - 5u)
  let start_us = 99
end
if abs(vsupply_start) > 1m
  let start_us = 99
end
if $steady_ok = 0
  let start_us = 99
end
if $op_ok = 0
  let start_us = 99
end
print start_us
.endc

.end
