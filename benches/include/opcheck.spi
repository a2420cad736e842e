* Include where the operating point is to be checked: it runs op and sets op_ok to 1 when
* |VR - VCM| < 5 mV, |output CM - VDD/2| < 60 mV and the VDD current is 0.5 to 1.5 times Id(replica)
* for each branch, else 0. A deck that holds less than the whole filter sets opcheck_branches first.
* The whole filter has 69 units of two branches.
.control
if $?opcheck_branches eq 0
  set opcheck_branches = 138
end
save outp outn vdd#branch xdut.xcore.xbias.vr xdut.xcore.xbias.vcm @m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]

* An op that fails leaves an empty plot current, so the presets fail the check.
setplot new
op
let opcheck_vdd = 0
let opcheck_vr = 1e3
let opcheck_vcm = 0
let opcheck_cm = 1e3
let opcheck_idd = 0
let opcheck_id = 0
let opcheck_vdd = @vdd[dc]
let opcheck_vr = v(xdut.xcore.xbias.vr)
let opcheck_vcm = v(xdut.xcore.xbias.vcm)
let opcheck_cm = (v(outp) + v(outn))/2
let opcheck_idd = -i(vdd)
let opcheck_id = @m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]

* VR, COMMON MODE AND SUPPLY CURRENT
let opcheck_vr_mv = 1e3*(opcheck_vr - opcheck_vcm)
let opcheck_cm_mv = 1e3*(opcheck_cm - opcheck_vdd/2)
let opcheck_current_ratio = opcheck_idd/($opcheck_branches*abs(opcheck_id) + 1e-15)
echo "opcheck_vr_mv = $&opcheck_vr_mv"
echo "opcheck_cm_mv = $&opcheck_cm_mv"
echo "opcheck_current_ratio = $&opcheck_current_ratio"
set op_ok = 0
if abs(opcheck_vr_mv) lt 5 and abs(opcheck_cm_mv) lt 60 and abs(opcheck_current_ratio - 1) lt 0.5
  set op_ok = 1
end
echo "opcheck_pass = $op_ok"
.endc
