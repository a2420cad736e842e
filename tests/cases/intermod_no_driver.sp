Stand-in intermodulation driven straight at the pins, with no driver nodes to read
* expect intermod_drive_low_ratio 0 0
* expect intermod_drive_high_ratio 0 0
* expect im3_inband_dbc -41.15 -40.75
.param vdd=1.8
.param standin_f0=28.86e6 standin_step=0.17 standin_offset=0 standin_ratio=72 standin_rnoise=1
.param standin_cm=0 standin_cubic=0 standin_gain=1 standin_badcode=-1
.param code=5

* SUPPLIES AND TUNING WORD
vdd vdd 0 {vdd}
iref vdd iref 10u
vd0 d0 0 {vdd*(code - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vpd pd 0 0

* TONES AT THE PINS, 50 mVpp EACH
vcm cm 0 {vdd/2}
vt1p t1p cm dc 0 ac 0.5 sin(0 0.0125 14.5meg 0)
vt2p inp t1p dc 0 sin(0 0.0125 15.5meg 0)
vt1n t1n cm dc 0 ac -0.5 sin(0 -0.0125 14.5meg 0)
vt2n inn t1n dc 0 sin(0 -0.0125 15.5meg 0)

clp outp 0 0.5p
cln outn 0 0.5p
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen standin_incubic=-20
.include standin.spi

.include ../../benches/include/trim.spi
.include ../../benches/include/opcheck.spi
.include ../../benches/include/intermod.spi
.end
