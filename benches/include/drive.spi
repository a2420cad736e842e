* ASHEN filter fixture: supplies, reference, driver and load; the deck places xdut
* Each deck sets, before including this file:
*   amp1 f1 td1 amp2 f2   differential tone amplitudes (V peak), frequencies and start
*   pd0 pd1 pd2 tpd1 tpd2 PD level (0 or 1) before tpd1, to tpd2, and after
*   iref_gated            optional, 1 to cut IREF with PD
*   code                  tuning word 0 to 15

* SUPPLIES
* With iref_gated at 1 the reference follows PD, off while PD is high, as a system that
* gates its bias generator would drive it.
.param iref_gated=0
.param iref0={10u*(1 - iref_gated*pd0)} iref1={10u*(1 - iref_gated*pd1)} iref2={10u*(1 - iref_gated*pd2)}
vdd vdd 0 {vdd}
vrefsup vrefsup 0 {vdd}
iref vrefsup iref pwl(0 {iref0} {tpd1} {iref0} {tpd1+1n} {iref1} {tpd2} {iref1} {tpd2+1n} {iref2})

* TUNING WORD AND POWER-DOWN, 1 ns edges
.param d0bit = {code - 2*floor(code/2)}
.param d1bit = {floor(code/2) - 2*floor(code/4)}
.param d2bit = {floor(code/4) - 2*floor(code/8)}
.param d3bit = {floor(code/8) - 2*floor(code/16)}
vd0 d0 0 {vdd*d0bit}
vd1 d1 0 {vdd*d1bit}
vd2 d2 0 {vdd*d2bit}
vd3 d3 0 {vdd*d3bit}
vpd pd 0 pwl(0 {pd0*vdd} {tpd1} {pd0*vdd} {tpd1+1n} {pd1*vdd} {tpd2} {pd1*vdd} {tpd2+1n} {pd2*vdd})

* DIFFERENTIAL DRIVER, 1 kOhm a side, common mode VDD/2
vcmsrc srccm 0 {vdd/2}
vt1p t1p srccm dc 0 ac 0.5 sin(0 {amp1/2} {f1} {td1})
vt2p srcp t1p dc 0 sin(0 {amp2/2} {f2} {td1})
vt1n t1n srccm dc 0 ac -0.5 sin(0 {-amp1/2} {f1} {td1})
vt2n srcn t1n dc 0 sin(0 {-amp2/2} {f2} {td1})
rsp srcp inp 1k
rsn srcn inn 1k

* LOAD, 0.5 pF a side
clp outp 0 0.5p
cln outn 0 0.5p

