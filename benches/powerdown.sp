ASHEN power-down supply current
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6
.param pd0=0 pd1=1 pd2=1 tpd1=2u tpd2=1 code=5
.include include/fixture.spi
.include ../spice/ashen.spice

.control
set opcheck_ok = 0
op
.include include/opcheck.spi

* ENABLED START, THEN PD
save i(vdd) v(outp) v(outn) v(xdut.vp)
tran 10n 62u 0 200n

* The park transient is over well before 20 us after PD. The larger of two
* consecutive windows is kept so that a current still settling reads high.
meas tran iearly avg i(vdd) from=22u to=42u
meas tran ilate avg i(vdd) from=42u to=62u
let current_ua = -1e6*iearly
if -1e6*ilate > current_ua
  let current_ua = -1e6*ilate
end
let late_ua = -1e6*ilate
print late_ua

if $opcheck_ok = 0
  let current_ua = 99
end
print current_ua
.endc

.end
