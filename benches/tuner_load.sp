ASHEN load of the idle tuner on the filter nodes

.param code=5
.param codebit0={code - 2*floor(code/2)}
.param codebit1={floor(code/2) - 2*floor(code/4)}
.param codebit2={floor(code/4) - 2*floor(code/8)}
.param codebit3={floor(code/8) - 2*floor(code/16)}

* CORE WITHOUT THE TUNER
* ashen_core less xinput, xcmp, xinj and xinjgm, with the pins on the G1 gates of
* biquad 1. Keep it in step with ashen_core in spice/ashen.spice, because a change
* there does not reach this copy.
.subckt ashen_core_bare VDD VSS INP INN OUTP OUTN IREF PD A0 A1 A2 A3
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias
xbq1 INP INN m1p m1n vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad
xbq2 m1p m1n m2p m2n vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad
xbq3 m2p m2n OUTP OUTN vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad
xcd1p m1p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd1n m1n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2p m2p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2n m2n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
cwvp vp VSS 100f
cwvpark vpark VSS 100f
cwpdi pdi VSS 100f
cwpdbi pdbi VSS 100f
.ends ashen_core_bare

* SHARED CONTROLS
vcode0 code0 0 {vdd*codebit0}
vcode1 code1 0 {vdd*codebit1}
vcode2 code2 0 {vdd*codebit2}
vcode3 code3 0 {vdd*codebit3}
vpd pd 0 0
vsrch srch 0 0
vsrchb srchb 0 {vdd}
vincm incm 0 {vdd/2}

* CORE WITH THE TUNER
vddfull vddfull 0 {vdd}
vreffull vreffull 0 {vdd}
ireffull vreffull ireffull 10u
rinpfull incm inpfull 1k
rinnfull incm innfull 1k
coutpfull outpfull 0 0.5p
coutnfull outnfull 0 0.5p
xfull vddfull 0 inpfull innfull outpfull outnfull ireffull pd code0 code1 code2 code3
+ srch srchb cmpfull ashen_core

* CORE WITHOUT THE TUNER
vddbare vddbare 0 {vdd}
vrefbare vrefbare 0 {vdd}
irefbare vrefbare irefbare 10u
rinpbare incm inpbare 1k
rinnbare incm innbare 1k
coutpbare outpbare 0 0.5p
coutnbare outnbare 0 0.5p
xbare vddbare 0 inpbare innbare outpbare outnbare irefbare pd code0 code1 code2 code3
+ ashen_core_bare

* PROBES
* Each source drives 1 A into the p node of its pair and draws it from the n node,
* and each E source reads the pair's difference. In the bare core g1 is the pin itself.
iprobeinpfull innfull inpfull dc 0 ac 0
iprobeg1full xfull.g1n xfull.g1p dc 0 ac 0
iprobem1full xfull.m1n xfull.m1p dc 0 ac 0
iprobeoutfull outnfull outpfull dc 0 ac 0
iprobeinpbare innbare inpbare dc 0 ac 0
iprobeg1bare innbare inpbare dc 0 ac 0
iprobem1bare xbare.m1n xbare.m1p dc 0 ac 0
iprobeoutbare outnbare outpbare dc 0 ac 0
esenseinpfull senseinpfull 0 inpfull innfull 1
esenseg1full senseg1full 0 xfull.g1p xfull.g1n 1
esensem1full sensem1full 0 xfull.m1p xfull.m1n 1
esenseoutfull senseoutfull 0 outpfull outnfull 1
esenseinpbare senseinpbare 0 inpbare innbare 1
esenseg1bare senseg1bare 0 inpbare innbare 1
esensem1bare sensem1bare 0 xbare.m1p xbare.m1n 1
esenseoutbare senseoutbare 0 outpbare outnbare 1

.include ../spice/ashen.spice

* OPERATING POINT
* An op that fails leaves an empty plot current, so the presets fail the check.
.control
setplot new
op
let load_cm_full_mv = 1e3
let load_cm_bare_mv = 1e3
let load_cm_full_mv = 1e3*((v(outpfull) + v(outnfull))/2 - v(vddfull)/2)
let load_cm_bare_mv = 1e3*((v(outpbare) + v(outnbare))/2 - v(vddbare)/2)
echo "load_cm_full_mv = $&load_cm_full_mv"
echo "load_cm_bare_mv = $&load_cm_bare_mv"
set load_valid = 0
if abs(load_cm_full_mv) lt 60 and abs(load_cm_bare_mv) lt 60
  set load_valid = 1
end
set load_worst = -1e9

* CMP OF THE IDLE COMPARATOR
let idle_cmp_mv = 1e3*v(cmpfull)
echo "idle_cmp_mv = $&idle_cmp_mv"

* NODE CAPACITANCE, ONE PAIR AT A TIME
* V1 of biquads 1 and 3 sits in a resonator tuned near 15 MHz, where the gyrator's
* inductance cancels the capacitance in Im(Y). The capacitance is therefore taken from
* the slope d(w Im Y)/d(w^2) across 14.25 to 15.75 MHz, which drops a parallel
* inductance and equals Im(Y)/w on a plain capacitor. Twice the differential figure is
* the capacitance of each node of a balanced pair.
foreach load_pair inp g1 m1 out
  alter iprobe{$load_pair}full acmag=1
  alter iprobe{$load_pair}bare acmag=1
  setplot new
  ac lin 3 14.25meg 15.75meg
  let load_full = 0
  let load_bare = 0
  let load_w = 2*pi*real(frequency)
  let load_bfull = imag(1/v(sense{$load_pair}full))
  let load_bbare = imag(1/v(sense{$load_pair}bare))
  let load_full = 2*(load_w[2]*load_bfull[2] - load_w[0]*load_bfull[0])/(load_w[2]^2 - load_w[0]^2)
  let load_bare = 2*(load_w[2]*load_bbare[2] - load_w[0]*load_bbare[0])/(load_w[2]^2 - load_w[0]^2)
  alter iprobe{$load_pair}full acmag=0
  alter iprobe{$load_pair}bare acmag=0

  let load_full_ff = 1e15*load_full
  let load_bare_ff = 1e15*load_bare
  echo "cap_{$load_pair}_full_ff = $&load_full_ff"
  echo "cap_{$load_pair}_bare_ff = $&load_bare_ff"
  if $load_valid eq 1 and load_full gt 0 and load_bare gt 1e-15
    let load_pct = 100*(load_full - load_bare)/load_bare
    echo "load_{$load_pair}_pct = $&load_pct"
    if load_pct gt $load_worst
      set load_worst = "$&load_pct"
    end
  else
    set load_valid = 0
    echo "load_{$load_pair}_pct = failed"
  end
end

* WORST PAIR
if $load_valid eq 1
  echo "tuner_load_pct = $load_worst"
else
  echo "tuner_load_pct = failed"
end
.endc
.end
