ASHEN automatic tuning: power-down in the middle of a search

* A search starts from reset at 1 us and PD cuts it at 20 us for 2 us. The arrays must
* leave the trial code for the kept one (0 from reset) at once, the analog cells must be
* off in PD, no search may start again without TUNE, and a TUNE edge at 26 us must start
* one. The second edge comes from a source in series with the fixture's.
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=1 pd2=0 tpd1=20u tpd2=22u
.param code=0
.include include/fixture.spi
.param auto=1 tclk_on=1 trst=200n ttune=1u
vtune2 tunepin tune pwl(0 0 26u 0 26.001u {vdd} 26.1u {vdd} 26.101u 0)
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tunepin auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_cosim.spi

* XSPICE devices cut trtol to 1 unless xtrtol says otherwise
.options xtrtol=7

.control
save i(vdd) done fail q0 q1 q2 q3 xdut.srch
tran 1n 30u 0 2n
let abort_supply = @vdd[dc]
define abort_level(value) floor(value/abort_supply + 0.5)
let abort_wrong = 0

* TIME, CODE ON THE ARRAYS (-1 for a trial code), SRCH, DONE, FAIL
compose abort_times values 10e-6 20.1e-6 21e-6 24e-6 29e-6
compose abort_codes values -1 0 0 0 -1
compose abort_search values 1 0 0 0 1
let abort_index = 0
while abort_index lt length(abort_times)
  let abort_at = abort_times[abort_index]
  meas tran abort_q0 find v(q0) at=$&abort_at > /dev/null
  meas tran abort_q1 find v(q1) at=$&abort_at > /dev/null
  meas tran abort_q2 find v(q2) at=$&abort_at > /dev/null
  meas tran abort_q3 find v(q3) at=$&abort_at > /dev/null
  meas tran abort_done find v(done) at=$&abort_at > /dev/null
  meas tran abort_fail find v(fail) at=$&abort_at > /dev/null
  meas tran abort_srch find v(xdut.srch) at=$&abort_at > /dev/null
  let abort_code = abort_level(abort_q0) + 2*abort_level(abort_q1) + 4*abort_level(abort_q2) + 8*abort_level(abort_q3)
  let abort_s = abort_level(abort_srch)
  let abort_d = abort_level(abort_done)
  let abort_f = abort_level(abort_fail)
  echo "at $&abort_at s: code $&abort_code SRCH $&abort_s DONE $&abort_d FAIL $&abort_f"
  if abort_codes[abort_index] ge 0
    let abort_wrong = abort_wrong + (abort_code ne abort_codes[abort_index])
  end
  let abort_wrong = abort_wrong + (abort_s ne abort_search[abort_index]) + abort_d + abort_f
  let abort_index = abort_index + 1
end

* SUPPLY IN PD
* read over the second microsecond of PD, before the parked nodes settle, so an upper figure
meas tran abort_pd_a avg i(vdd) from=21u to=22u
let abort_pd_ua = -1e6*abort_pd_a
echo "abort_pd_current_ua = $&abort_pd_ua"
echo "abort_wrong = $&abort_wrong"
.endc
.end
