ASHEN biquad common-mode loop gain
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6 code=5
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 ashen
.include ../spice/ashen.spice
.include ../build/bench/cmloop_biquad.spi

* BIAS FOR THE BENCH COPY
* The copy has a supply of its own, so the macro's VDD current stays clean for
* the operating-point check.
vloopsup loopvdd 0 {vdd}
iloop vrefsup iloop 10u
xloopbias iloop pd loopvp loopvpark looppdi looppdbi loopvdd 0 ashen_replica_bias

* BIQUAD WITH THE LOOP BROKEN AT G3
* The inductors close the loop for the operating point and open it at the test
* frequency, where the 1 F capacitors hand G3's inputs to the test sources.
xloop srccm srccm loopv1p loopv1n loopv2p loopv2n loopg3p loopg3n loopvp loopvpark looppdi looppdbi
+ d0 d1 d2 d3 loopvdd 0 cmloop_biquad
lbreakp loopv2p loopg3p 1e12
lbreakn loopv2n loopg3n 1e12
cinjectp loopg3p injectp 1
cinjectn loopg3n injectn 1
vinjectp injectp 0 dc 0 ac 1
vinjectn injectn 0 dc 0 ac 1

.include include/opcheck.spi

.control

* BENCH COPY OPERATING POINT
save loopv1p loopv1n loopv2p loopv2n loopvp vdd xdut.vp xloopbias.vr xloopbias.vcm
op
set copy_ok = 1
if abs(v(loopv1p) + v(loopv1n) - v(vdd)) > 120m
  set copy_ok = 0
end
if abs(v(loopv2p) + v(loopv2n) - v(vdd)) > 120m
  set copy_ok = 0
end
if abs(v(xloopbias.vr) - v(xloopbias.vcm)) > 5m
  set copy_ok = 0
end
if abs(v(loopvp) - v(xdut.vp)) > 5m
  set copy_ok = 0
end

* COMMON-MODE RETURN AT V2
ac lin 1 1 1
let loop_gain = real((v(loopv2p) + v(loopv2n))/2)
if $copy_ok = 0
  let loop_gain = 99
end
if $op_ok = 0
  let loop_gain = 99
end
print loop_gain
.endc

.end
