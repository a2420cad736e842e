ASHEN always-on tuner leaf through its modes
.param tclk_period=31.25n
.param hi={vdd} mid={vdd/2}

xdut vdd 0 vddl pd auto rstn tclk tclkl d0 d1 d2 d3 lc0 lc1 lc2 lc3 lbusy lstore
+ lwrite lfail a0 a1 a2 a3 srch srchb done fail pdl tune req ashen_tuner_keep

* SUPPLY AND CONTROL PINS
vvdd vdd 0 {vdd}
vpd pd 0 pwl(0 0 1500n 0 1501n {hi} 3100n {hi} 3101n 0)
vauto auto 0 pwl(0 0 300n 0 301n {hi} 1050n {hi} 1051n 0 1150n 0 1151n {hi}
+ 1300n {hi} 1301n 0 1350n 0 1351n {hi})
vrstn rstn 0 pwl(0 0 100n 0 101n {hi} 3300n {hi} 3301n 0)
* TUNE: a 30 ns pulse at 330 ns starts the first search; one at 1100 ns with AUTO low
* must be ignored; held high from 1160 to 1420 ns it must ask once; one at 3150 ns
* while VDDL is still coming up must be kept until RSTN clears it at 3300 ns.
vtune tune 0 pwl(0 0 330n 0 331n {hi} 360n {hi} 361n 0 1100n 0 1101n {hi} 1120n {hi} 1121n 0
+ 1160n 0 1161n {hi} 1420n {hi} 1421n 0 3150n 0 3151n {hi} 3180n {hi} 3181n 0)
vtclk tclk 0 pulse(0 {vdd} 5n 1n 1n {tclk_period/2 - 1n} {tclk_period})

* D PINS: 5, then 10 from 150 ns, then 5 from 1000 ns
vd0 d0 0 pwl(0 {hi} 150n {hi} 151n 0 1000n 0 1001n {hi})
vd1 d1 0 pwl(0 0 150n 0 151n {hi} 1000n {hi} 1001n 0)
vd2 d2 0 pwl(0 {hi} 150n {hi} 151n 0 1000n 0 1001n {hi})
vd3 d3 0 pwl(0 0 150n 0 151n {hi} 1000n {hi} 1001n 0)

* LOGIC OUTPUTS
* The trial code runs 0, 6, 9, 11, 0, 4, 2, 0. Every input but LBUSY sits at mid-rail
* through power-down. LBUSY comes from an output stage on VDDL and floats down with it,
* its input asking for 1, the worst case.
vlc0 lc0 0 pwl(0 0 500n 0 501n {hi} 720n {hi} 721n 0 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlc1 lc1 0 pwl(0 0 400n 0 401n {hi} 500n {hi} 501n 0 600n 0 601n {hi} 720n {hi} 721n 0
+ 1250n 0 1251n {hi} 1400n {hi} 1401n 0 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlc2 lc2 0 pwl(0 0 400n 0 401n {hi} 500n {hi} 501n 0 800n 0 801n {hi} 1250n {hi} 1251n 0
+ 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlc3 lc3 0 pwl(0 0 500n 0 501n {hi} 720n {hi} 721n 0 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlfail lfail 0 pwl(0 0 880n 0 881n {hi} 960n {hi} 961n 0 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlstore lstore 0 pwl(0 0 650n 0 651n {hi} 681n {hi} 682n 0 900n 0 901n {hi} 931n {hi} 932n 0
+ 1520n 0 1521n {mid} 3000n {mid} 3001n 0)
vlwrite lwrite 0 pwl(0 0 650n 0 651n {hi} 681n {hi} 682n 0 1520n 0 1521n {mid} 3000n {mid} 3001n 0)

vbusy busy_in 0 pwl(0 0 400n 0 401n {hi} 700n {hi} 701n 0 800n 0 801n {hi} 950n {hi} 951n 0
+ 1250n 0 1251n {hi} 1400n {hi} 1401n 0 1450n 0 1451n {hi} 3000n {hi} 3001n 0)
xsbusy busy_in lbusy vddl stand_in

.subckt stand_in in out vddl
xp1 mid in vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
xp2 out mid vddl vddl sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
.ends stand_in

* VDDL LOAD
* 1 mA while the logic is powered, a kit resistor for its leakage and 2 pF for its decap.
* The resistor pulls VDDL to 0 V in power-down, so the header sees its full off bias.
ilogic vddl 0 pwl(0 0 20n 0 21n 1m 1500n 1m 1501n 0 3250n 0 3251n 1m)
xrleak vddl 0 0 sky130_fd_pr__res_high_po_0p35 L=16 mult=1 m=1
cdecap vddl 0 2p

* OUTPUT LOADS
* Six arrays of two sides: 12 switches of 24 um on A3, of 12, 6 and 3 um on A2 to A0
xsw3 0 a3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
+ nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 m=12
xsw2 0 a2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
+ nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 m=12
xsw1 0 a1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
+ nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 m=12
xsw0 0 a0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 m=12
csrch srch 0 100f
csrchb srchb 0 100f
ctclkl tclkl 0 20f
cdone done 0 50f
cfail fail 0 50f
cpdl pdl 0 20f
creq req 0 10f

* Trapezoidal integration rings the supply current at every TCLK edge, which swamps a
* nA average, so this deck integrates with gear.
.options method=gear

.control
save v(req) v(tune) v(pdl) v(a0) v(a1) v(a2) v(a3) v(srch) v(srchb) v(done) v(fail) v(tclkl) v(vddl) v(vdd) v(pd) i(vvdd)
tran 0.05n 3450n 0 0.1n

let vsup = v(vdd)[0]
define wrong(value, expected) (expected gt 0.5)*(value lt 0.9*vsup) + (expected lt 0.5)*(value gt 0.1*vsup)

* CHECK POINTS
* time, A code, SRCH, DONE, FAIL. DONE falls with REQ at 1200 and 3200 ns.
compose tchk values 80e-9 250e-9 380e-9 470e-9 570e-9 670e-9 780e-9 870e-9 1000e-9 1100e-9 1200e-9 1280e-9 1330e-9 1380e-9 1430e-9 1480e-9 1540e-9 2500e-9 2990e-9 3200e-9 3400e-9
compose code values 5 10 0 6 9 11 11 4 11 5 11 2 5 2 11 0 11 11 11 11 0
compose srchx values 0 0 0 1 1 1 0 1 0 0 0 1 0 1 0 1 0 0 0 0 0
compose donex values 0 0 0 0 0 0 1 0 1 1 0 0 1 0 1 0 1 1 1 0 0
compose failx values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0

let keep_errors = 0
let i = 0
while i lt length(tchk)
  let t = tchk[i]
  let c = code[i]
  let bit3 = floor(c/8)
  let bit2 = floor(c/4) - 2*floor(c/8)
  let bit1 = floor(c/2) - 2*floor(c/4)
  let bit0 = c - 2*floor(c/2)
  meas tran va0 find v(a0) at=$&t > /dev/null
  meas tran va1 find v(a1) at=$&t > /dev/null
  meas tran va2 find v(a2) at=$&t > /dev/null
  meas tran va3 find v(a3) at=$&t > /dev/null
  meas tran vsrch find v(srch) at=$&t > /dev/null
  meas tran vsrchb find v(srchb) at=$&t > /dev/null
  meas tran vdone find v(done) at=$&t > /dev/null
  meas tran vfail find v(fail) at=$&t > /dev/null
  let found = wrong(va0, bit0) + wrong(va1, bit1) + wrong(va2, bit2) + wrong(va3, bit3)
  let found = found + wrong(vsrch, srchx[i]) + wrong(vsrchb, 1 - srchx[i])
  let found = found + wrong(vdone, donex[i]) + wrong(vfail, failx[i])
  if found gt 0
    echo "wrong levels at $&t s: A3..A0 $&va3 $&va2 $&va1 $&va0 SRCH $&vsrch SRCHB $&vsrchb DONE $&vdone FAIL $&vfail"
  end
  let keep_errors = keep_errors + found
  let i = i + 1
end

* REQ: set by a TUNE edge with the mode on, cleared by SRCH, AUTO low, PD and RSTN low
compose treq values 320e-9 350e-9 450e-9 1115e-9 1140e-9 1200e-9 1280e-9 1415e-9 1440e-9 3200e-9 3280e-9 3400e-9
compose reqx values 0 1 0 0 0 1 0 0 0 1 1 0
let i = 0
while i lt length(treq)
  let t = treq[i]
  meas tran vreq find v(req) at=$&t > /dev/null
  if wrong(vreq, reqx[i]) gt 0
    echo "wrong REQ at $&t s: $&vreq"
  end
  let keep_errors = keep_errors + wrong(vreq, reqx[i])
  let i = i + 1
end

* TCLKL blocked with AUTO low, in PD and with no request or search, running otherwise
meas tran clk_auto_low max v(tclkl) from=120n to=290n > /dev/null
meas tran clk_no_req max v(tclkl) from=302n to=328n > /dev/null
meas tran clk_run_max max v(tclkl) from=340n to=690n > /dev/null
meas tran clk_run_min min v(tclkl) from=340n to=690n > /dev/null
meas tran clk_idle max v(tclkl) from=720n to=795n > /dev/null
let keep_errors = keep_errors + wrong(clk_no_req, 0) + wrong(clk_idle, 0)
meas tran clk_pd max v(tclkl) from=1560n to=3090n > /dev/null
meas tran clk_wake_max max v(tclkl) from=3150n to=3290n > /dev/null
let keep_errors = keep_errors + wrong(clk_auto_low, 0) + wrong(clk_pd, 0)
let keep_errors = keep_errors + wrong(clk_run_max, 1) + wrong(clk_run_min, 0) + wrong(clk_wake_max, 1)

* VDDL cut in power-down
meas tran vddl_pd find v(vddl) at=2990n > /dev/null
let keep_errors = keep_errors + wrong(vddl_pd, 0)
meas tran pdl_on find v(pdl) at=1000n > /dev/null
meas tran pdl_pd find v(pdl) at=2500n > /dev/null
let keep_errors = keep_errors + wrong(pdl_on, 0) + wrong(pdl_pd, 1)
print keep_errors

* POWER-DOWN CURRENT
* Two windows of 16 TCLK periods each after VDDL has decayed. The larger is kept, because
* the current still falls slowly through the first.
meas tran ipd_early avg i(vvdd) from=1990n to=2490n > /dev/null
meas tran ipd_late avg i(vvdd) from=2490n to=2990n > /dev/null
let pd_early_na = -1e9*ipd_early
let pd_late_na = -1e9*ipd_late
print pd_early_na pd_late_na
let keep_pd_current_na = pd_early_na
if pd_late_na gt keep_pd_current_na
  let keep_pd_current_na = pd_late_na
end
print keep_pd_current_na

* HEADER DROP
* 1 mA plus the leakage resistor, averaged over eight TCLK periods
meas tran vddl_on avg v(vddl) from=1200n to=1450n > /dev/null
let keep_header_drop_mv = 1e3*(vsup - vddl_on)
print keep_header_drop_mv

* A3 EDGES
* the first rise comes with D at 150 ns, the first fall with AUTO at 300 ns
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran a3_rise trig v(a3) val=$&v10 rise=1 targ v(a3) val=$&v90 rise=1 > /dev/null
meas tran a3_fall trig v(a3) val=$&v90 fall=1 targ v(a3) val=$&v10 fall=1 > /dev/null
let keep_a3_edge_ns = 1e9*a3_rise
let keep_a3_fall_ns = 1e9*a3_fall
print keep_a3_edge_ns keep_a3_fall_ns

* VDDL WAKE-UP AND INRUSH
* PD release to VDDL at 90%, and the peak supply current while the header opens
let v50 = 0.5*vsup
meas tran vddl_wake trig v(pd) val=$&v50 fall=1 targ v(vddl) val=$&v90 rise=1 > /dev/null
meas tran inrush min i(vvdd) from=3100n to=3240n > /dev/null
let keep_vddl_wake_ns = 1e9*vddl_wake
let keep_inrush_ma = -1e3*inrush
print keep_vddl_wake_ns keep_inrush_ma

* SRCH EDGE into 100 fF, first rise at 400 ns
meas tran srch_rise trig v(srch) val=$&v10 rise=1 targ v(srch) val=$&v90 rise=1 > /dev/null
let keep_srch_edge_ns = 1e9*srch_rise
print keep_srch_edge_ns
.endc

.end
