* IDEAL STAND-IN FOR THE ASHEN MACRO
* Three lossless Gm-C biquads of Q = 2 and unity centre gain. Every gm scales with
* 1/(1 + standin_step*code), so fc at code N is standin_f0/(1 + standin_step*N).

.include standin_bias.spi

* BIQUAD, V1 IS THE OUTPUT
.subckt standin_biquad in out vdd vss d0 d1 d2 d3
.param gmc = {6.283185307179586e-12*standin_f0}
c1 out vss 1p
c2 v2 vss 1p
bg1 vss out i = {gmc}*(v(in,vss) - v(out,vss))/(2*(1 + {standin_step}*(v(d0)+2*v(d1)+4*v(d2)+8*v(d3))/v(vdd)))
bg3 vss out i = -{gmc}*v(v2,vss)/(1 + {standin_step}*(v(d0)+2*v(d1)+4*v(d2)+8*v(d3))/v(vdd))
bg2 vss v2 i = {gmc}*v(out,vss)/(1 + {standin_step}*(v(d0)+2*v(d1)+4*v(d2)+8*v(d3))/v(vdd))
.ends

.subckt ashen vdd vss inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 params: standin_incubic=0
xcore vdd vss inp inn outp outn iref pd d0 d1 d2 d3 standin_core standin_incubic={standin_incubic}

* TUNER OUTPUTS, LOW
* The fixture loads these pins, which float without a driver.
rdone done vss 1meg
rfail fail vss 1meg
rq0 q0 vss 1meg
rq1 q1 vss 1meg
rq2 q2 vss 1meg
rq3 q3 vss 1meg
.ends

* The filter sits one level down, at the macro's probe path xdut.xcore.
.subckt standin_core vdd vss inp inn outp outn iref pd d0 d1 d2 d3 params: standin_incubic=0
xbias vdd vss iref standin_bias

* INPUT WITH A KNOWN NOISE AND CUBIC TERM
* rnoise carries no current, so it adds exactly 4kT*standin_rnoise to the differential input.
* The input cubic acts ahead of the filter, where blockers are still whole.
rnoise nz vss {standin_rnoise}
bin vin vss v = v(inp,inn) + {standin_incubic}*v(inp,inn)**3 + v(nz,vss)

* CASCADE
xbq1 vin v1 vdd vss d0 d1 d2 d3 standin_biquad
xbq2 v1 v2 vdd vss d0 d1 d2 d3 standin_biquad
xbq3 v2 v3 vdd vss d0 d1 d2 d3 standin_biquad

* OUTPUT WITH A KNOWN CUBIC TERM
bop outp vss v = 0.5*v(vdd,vss) + {standin_cm} + 0.5*{standin_gain}*(v(v3,vss) + {standin_cubic}*v(v3,vss)**3)
bon outn vss v = 0.5*v(vdd,vss) + {standin_cm} - 0.5*{standin_gain}*(v(v3,vss) + {standin_cubic}*v(v3,vss)**3)

* BROKEN CODE
* At code standin_badcode the node below has no solution, so the operating point and
* the AC run at that code fail.
bbad nbad vss v = (abs((v(d0)+2*v(d1)+4*v(d2)+8*v(d3))/v(vdd) - {standin_badcode}) < 0.5) ? v(nbad,vss) + 1 : 0.5*v(nbad,vss)
rbad nbad vss 1k
.ends
