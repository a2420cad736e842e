* ngspice drops every $ reference from an include that opens with .control, so a
* comment comes first.
* FIGURES
.control
if $trim_ok eq 1 and $op_ok eq 1
  let response_atten = floor(100*(($trim_gain_15mhz_db) - ($trim_gain_1mhz_db)) + 0.5)/100
  echo "fc_mhz = $trim_fc_mhz"
  echo "atten_1mhz_db = $&response_atten"
else
  echo "fc_mhz = 0"
  echo "atten_1mhz_db = 0"
end
echo "centre_gain_db = $trim_centre_db"
.endc

* STAGE FIGURES FOR THE DESIGN NOTES
* Unit gm and branch current from the replica input device, and each biquad's peak gain
* and Q from the stage-to-stage transfer at the trimmed code.
.control
save all @m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
op
let stage_vp = v(xdut.xcore.vp)
let stage_gm_us = 1e6*@m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage_id_ua = 1e6*@m.xdut.xcore.xbias.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "stage_vp = $&stage_vp"
echo "stage_unit_gm_us = $&stage_gm_us"
echo "stage_branch_ua = $&stage_id_ua"
* Every stage peaks between 9 and 25 MHz at the trimmed code, with its -3 dB edges
* inside 5 to 50 MHz.
ac dec 400 5meg 50meg
let stage1 = db((v(xdut.xcore.m1p) - v(xdut.xcore.m1n))/(v(inp) - v(inn)))
let stage2 = db((v(xdut.xcore.m2p) - v(xdut.xcore.m2n))/(v(xdut.xcore.m1p) - v(xdut.xcore.m1n)))
let stage3 = db((v(outp) - v(outn))/(v(xdut.xcore.m2p) - v(xdut.xcore.m2n)))
foreach stage_name stage1 stage2 stage3
  meas ac stage_peak max $stage_name > /dev/null
  meas ac stage_fpeak max_at $stage_name > /dev/null
  let stage_level = stage_peak - 3
  meas ac stage_flo when $stage_name=$&stage_level cross=last to=$&stage_fpeak > /dev/null
  meas ac stage_fhi when $stage_name=$&stage_level cross=1 from=$&stage_fpeak > /dev/null
  let stage_q = stage_fpeak/(stage_fhi - stage_flo)
  let stage_f0 = stage_fpeak/1e6
  echo "gain_db_$stage_name = $&stage_peak"
  echo "f0_mhz_$stage_name = $&stage_f0"
  echo "q_$stage_name = $&stage_q"
end
.endc
