ASHEN output common-mode offset, untrimmed
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6 code=5
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice

* KLU and no plain first iteration of the operating point: up to a third less time,
* figures within 0.1 dB, and no node of this deck is reached by capacitors alone
.options klu noopiter
.include include/tuner_reset.spi

.include include/opcheck.spi

.control
set offset_op = "$&opcheck_cm_mv"

* HOLD CHECK
* The operating point must be the one the enabled filter stays at, so the
* common mode after 2 us of transient has to agree with it.
save v(outp) v(outn) v(vdd)
tran 10n 2u 0 50n
let cmout = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran offset_tran avg cmout from=1.5u to=2u > /dev/null
let offset_mv = $offset_op
if abs(1e3*offset_tran - offset_mv) > 1
  let offset_mv = 999
end
if $op_ok = 0
  let offset_mv = 999
end
print offset_mv
.endc

.end
