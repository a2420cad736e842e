ASHEN automatic tuning: power-down in the middle of a search

* A search from reset keeps a code. A second search starts at 62 us and PD cuts it
* at 72 us for 2 us. A third search starts at 80 us. The kept code must hold through
* the abort, the analog cells must be off in PD, and the third search must keep the
* code of the first. The current in PD is read over its second microsecond, before the
* parked nodes have settled, so it is an upper figure. TUNE's second and third pulses come from a source in series
* with the fixture's.
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=1 pd2=0 tpd1=72u tpd2=74u
.param code=0
.include include/fixture.spi
.param auto=1 tclk_on=1 trst=200n ttune=1u
vtune23 tunepin tune pwl(0 0 62u 0 62.001u {vdd} 62.1u {vdd} 62.101u 0 80u 0 80.001u {vdd}
+ 80.1u {vdd} 80.101u 0)
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tunepin auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_cosim.spi

.control
save i(vdd) done fail q0 q1 q2 q3 xdut.srch
tran 1n 140u 0 2n
let abort_supply = @vdd[dc]
define abort_code(t0, t1, t2, t3) floor(t0/abort_supply + 0.5) + 2*floor(t1/abort_supply + 0.5) + 4*floor(t2/abort_supply + 0.5) + 8*floor(t3/abort_supply + 0.5)
foreach abort_at 61u 66u 73u 76u 79u 139u
  meas tran abort_q0 find v(q0) at=$abort_at > /dev/null
  meas tran abort_q1 find v(q1) at=$abort_at > /dev/null
  meas tran abort_q2 find v(q2) at=$abort_at > /dev/null
  meas tran abort_q3 find v(q3) at=$abort_at > /dev/null
  meas tran abort_done find v(done) at=$abort_at > /dev/null
  meas tran abort_fail find v(fail) at=$abort_at > /dev/null
  meas tran abort_srch find v(xdut.srch) at=$abort_at > /dev/null
  let abort_q = abort_code(abort_q0, abort_q1, abort_q2, abort_q3)
  let abort_d = floor(abort_done/abort_supply + 0.5)
  let abort_f = floor(abort_fail/abort_supply + 0.5)
  let abort_s = floor(abort_srch/abort_supply + 0.5)
  echo "at $abort_at: Q $&abort_q DONE $&abort_d FAIL $&abort_f SRCH $&abort_s"
end
meas tran abort_done3 when v(done)=0.9 rise=1 from=81u
meas tran abort_pd_a avg i(vdd) from=73u to=74u
let abort_pd_ua = -1e6*abort_pd_a
let abort_search3_us = 1e6*(abort_done3 - 80u)
echo "abort_pd_current_ua = $&abort_pd_ua"
echo "abort_search3_us = $&abort_search3_us"
.endc
.end
