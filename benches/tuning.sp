ASHEN automatic tuning from reset to the kept code

* AUTO is high from the start, RSTN rises at trst and TUNE pulses at ttune. The logic
* runs in d_cosim. The AC search of the specified filter follows with AUTO low.
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=0
.param tsearch=66u                         $ room past the 60 us budget
.include include/fixture.spi
.param auto=1 tclk_on=1 trst=200n ttune=1u
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_cosim.spi

* With XSPICE devices in the deck ngspice cuts trtol from 7 to 1, which halves the
* time step through the whole search; xtrtol keeps the analog benches' default.
.options xtrtol=7

.csparam tstop={ttune + tsearch}
.csparam tune_start={ttune}
.csparam idle_begin={ttune - 600n}

* SEARCH
* The logic's Icarus image runs once a session, and a reset brings up a dead copy that
* can hang ngspice, so the AC search at the same corner runs in a deck of its own,
* written and run by benches/tuning_ac.tcl after this one.
.control
save i(vdd) done fail q0 q1 q2 q3 outp outn
tran 1n $&tstop 0 2n
meas tran tuning_done_at when v(done)=0.9 rise=1
meas tran tuning_idle_a avg i(vdd) from=$&idle_begin to=$&tune_start
let tuning_search_begin = tune_start + 2u
let tuning_search_end = tuning_done_at - 1u
meas tran tuning_search_a avg i(vdd) from=$&tuning_search_begin to=$&tuning_search_end
meas tran tuning_q0 find v(q0) at=$&tstop
meas tran tuning_q1 find v(q1) at=$&tstop
meas tran tuning_q2 find v(q2) at=$&tstop
meas tran tuning_q3 find v(q3) at=$&tstop
meas tran tuning_fail find v(fail) at=$&tstop

let tuning_supply = @vdd[dc]
let tuning_bits = floor(tuning_q0/tuning_supply + 0.5) + 2*floor(tuning_q1/tuning_supply + 0.5)
let tuning_kept = tuning_bits + 4*floor(tuning_q2/tuning_supply + 0.5) + 8*floor(tuning_q3/tuning_supply + 0.5)
let tuning_time = 1e6*(tuning_done_at - tune_start)
let tuning_power = 1e3*tuning_supply*(tuning_idle_a - tuning_search_a)
let tuning_flag = floor(tuning_fail/tuning_supply + 0.5)
echo "kept_code = $&tuning_kept"
echo "fail_flag = $&tuning_flag"
echo "tune_time_us = $&tuning_time"
echo "search_power_mw = $&tuning_power"
.endc

.end
