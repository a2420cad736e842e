* IDEAL STAND-IN FOR THE COMMON-MODE LOOPS OF THE MACRO
* Each biquad's V1 and V2 sides are 1 kOhm to VDD/2, V2 is driven from V1 with a
* common-mode gain of -sqrt(target) and V1 from V2 with the same, so the return ratio of
* biquad N is exactly standin_tN. V1 also takes the previous stage's output, as G1 does.

.include standin_bias.spi

.subckt cmloop_standin_biquad inp inn v1p v1n vdd vss target=0.1
.param gain = {sqrt(target)}
bvcm vcm vss v = 0.5*v(vdd,vss)
r1p v1p vcm 1k
r1n v1n vcm 1k
r2p v2p vcm 1k
r2n v2n vcm 1k
bg1p vss v1p i = -0.5m*(v(inp) - v(vcm))
bg1n vss v1n i = -0.5m*(v(inn) - v(vcm))
bg2p vss v2p i = -{gain}*1m*(v(v1p) - v(vcm))
bg2n vss v2n i = -{gain}*1m*(v(v1n) - v(vcm))
bg3p vss v1p i = -{gain}*1m*(v(v2n) - v(vcm))
bg3n vss v1n i = -{gain}*1m*(v(v2p) - v(vcm))
.ends

.subckt ashen vdd vss inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3
xcore vdd vss inp inn outp outn iref pd d0 d1 d2 d3 standin_core
.ends

* The filter sits one level down, at the macro's probe path xdut.xcore.
.subckt standin_core vdd vss inp inn outp outn iref pd d0 d1 d2 d3
xbias vdd vss iref standin_bias
xbq1 inp inn m1p m1n vdd vss cmloop_standin_biquad target={standin_t1}
xbq2 m1p m1n m2p m2n vdd vss cmloop_standin_biquad target={standin_t2}
xbq3 m2p m2n v3p v3n vdd vss cmloop_standin_biquad target={standin_t3}
vop v3p outp {standin_cm}
von v3n outn {standin_cm}
.ends
