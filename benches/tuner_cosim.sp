ASHEN tuner logic through d_cosim: one search to STORE

.param vdd=1.8
.include include/tuner_cosim.spi

* PINS
vvdd vddl 0 {vdd}
vclk tclk 0 pulse(0 {vdd} 10n 1n 1n 14.625n 31.25n)
vrstn rstn 0 pwl(0 0 100n 0 101n {vdd})
vpd pd 0 0
vauto auto 0 {vdd}
vtune tune 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0)
vosc osc 0 pulse(0 {vdd} 0 1n 1n 34.7n 71.4n)

xlogic tclk rstn pd auto tune osc code0 code1 code2 code3 busy store write fail vddl 0 ashen_tuner

.control
tran 1n 70u
meas tran busy_rise when v(busy)=0.9 rise=1
meas tran store_rise when v(store)=0.9 rise=1
meas tran store_fall when v(store)=0.9 fall=1

* pins read 15 ns into STORE, the code's bits as 0 or 1
let sample_time = store_rise + 15n
meas tran code0_level find v(code0) at=$&sample_time
meas tran code1_level find v(code1) at=$&sample_time
meas tran code2_level find v(code2) at=$&sample_time
meas tran code3_level find v(code3) at=$&sample_time
meas tran write_level find v(write) at=$&sample_time
meas tran fail_level find v(fail) at=$&sample_time
let kept = (code0_level gt 0.9) + 2 * (code1_level gt 0.9) + 4 * (code2_level gt 0.9) + 8 * (code3_level gt 0.9)
let write_bit = write_level gt 0.9
let fail_bit = fail_level gt 0.9
let tune_time = (store_fall - 300n) * 1e6

* the first trial is 1000, which fixes the order of the code bits
meas tran first_msb find v(code3) at=2u
meas tran first_lsb find v(code0) at=2u
let order_wrong = (first_msb lt 0.9) + (first_lsb gt 0.9)

* a 14 MHz oscillator at every code lies 5.5% below the target: code 0, no FAIL
let failures = (kept gt 0) + (write_bit lt 1) + (fail_bit gt 0) + (tune_time gt 60) + (busy_rise gt 500n) + order_wrong
echo "cosim_tune_time_us = $&tune_time"
echo "cosim_code = $&kept"
echo "cosim_write = $&write_bit"
echo "cosim_fail = $&fail_bit"
echo "cosim_failures = $&failures"
.endc
.end
