* ASHEN replica bias loop, phase margin
.param amp1=0 f1=15e6 td1=0 amp2=0 f2=1e6 pd0=0 pd1=0 pd2=0 tpd1=1u tpd2=2u code=5

.include ../spice/ashen.spice
.include include/tuner_reset.spi
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen

* LOOP PROBE
* No net of the product can be split for a series voltage injection, so the loop is
* measured with two shunt current injections, one at the amplifier output (vpamp) and
* one at the replica output (vr). ngspice accepts the flattened hierarchical node names.
* With Zij the voltage at node i for a unit current into node j, the return ratio is
* T = -Z12 Z21 / (Z11 Z22). This is exact while the amplifier and the replica are the
* only paths between the two nodes, and agrees with a series-break copy of the cell
* within 0.1 degree.
iamp 0 xdut.xcore.xbias.vpamp dc 0 ac 0
irep 0 xdut.xcore.xbias.vr dc 0 ac 0

.control
* OPERATING POINT
op
let vp_v = v(xdut.xcore.vp)
let vr_vcm_mv = 1000*(v(xdut.xcore.xbias.vr) - v(xdut.xcore.xbias.vcm))
let ocm_mv = 1000*((v(outp) + v(outn))/2 - v(vdd)/2)
let idd_ua = -1e6*i(vdd)
let irep_ua = 1e6*@m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
* 69 units of two branches
let idd_ratio = idd_ua/(138*irep_ua)
echo "vp_v = $&vp_v"
echo "vr_vcm_mv = $&vr_vcm_mv"
echo "ocm_mv = $&ocm_mv"
echo "idd_ratio = $&idd_ratio"

let op_ok = 1
if abs(vr_vcm_mv) ge 5
  let op_ok = 0
end
if abs(ocm_mv) ge 60
  let op_ok = 0
end
if vp_v le 0.3
  let op_ok = 0
end
if vp_v ge v(vdd) - 0.3
  let op_ok = 0
end
if abs(idd_ratio - 1) ge 0.5
  let op_ok = 0
end

* INJECTIONS
* The fixture's differential AC drive is muted so only the probe excites the loop.
alter @vt1p[acmag] = 0
alter @vt1n[acmag] = 0
alter @iamp[acmag] = 1
ac dec 40 100 1e9
alter @iamp[acmag] = 0
alter @irep[acmag] = 1
ac dec 40 100 1e9

* RETURN RATIO
let z11 = ac1.v(xdut.xcore.xbias.vpamp)
let z21 = ac1.v(xdut.xcore.xbias.vr)
let z12 = ac2.v(xdut.xcore.xbias.vpamp)
let z22 = ac2.v(xdut.xcore.xbias.vr)
let loop = -z12*z21/(z11*z22)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* A failed measure leaves these at values that fail the checks below.
let loop_dc_db = -1
let loop_dc_deg = 180
let ugb_hz = -1
let ugb_deg = -180
meas ac loop_dc_db find loop_db at=100
meas ac loop_dc_deg find loop_deg at=100
meas ac ugb_hz when loop_db=0 fall=last
meas ac ugb_deg find loop_deg at=ugb_hz
let ugb_mhz = ugb_hz/1e6
echo "ugb_mhz = $&ugb_mhz"

* A dead or reversed loop has no gain at low frequency or starts near 180 degrees.
let loop_ok = 1
if loop_dc_db le 20
  let loop_ok = 0
end
if abs(loop_dc_deg) ge 45
  let loop_ok = 0
end
if ugb_hz le 0
  let loop_ok = 0
end

* The margin stays at 0 unless every check above has passed.
let pm = 0
if op1.op_ok * loop_ok eq 1
  let pm = 180 + ugb_deg
end
echo "phase_margin_deg = $&pm"
.endc

.end
