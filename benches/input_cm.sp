ASHEN input common-mode range at the trimmed code

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../spice/ashen.spice
.include include/tuner_reset.spi

.include include/trim.spi
.include include/opcheck.spi

* INPUT COMMON MODE STEPPED ABOUT VDD/2
* The code stays at the one trimmed with the input at VDD/2, as in use.
.control
save outp outn
let incm_half = @vdd[dc]/2
set incm_half = "$&incm_half"
foreach incm_step -300 -200 -150 -100 -50 0 50 100 150 200 300
  let incm_level = $incm_half + $incm_step/1000
  alter vcmsrc dc = $&incm_level
  setplot new
  op
  let incm_out_mv = 1000*((v(outp) + v(outn))/2 - $incm_half)
  let incm_index = $incm_step + 1000
  echo "incm_offset_mv_$&incm_index = $incm_step"
  echo "incm_output_cm_mv_$&incm_index = $&incm_out_mv"
  ac dec 400 1meg 100meg
  let incm_gain = db(v(outp) - v(outn))
  meas ac incm_peak max incm_gain > /dev/null
  meas ac incm_fpeak max_at incm_gain > /dev/null
  meas ac incm_g15 find incm_gain at=15e6 > /dev/null
  let incm_fpeak_mhz = incm_fpeak/1e6
  let incm_index = $incm_step + 1000
  echo "incm_gain_15mhz_db_$&incm_index = $&incm_g15"
  echo "incm_peak_mhz_$&incm_index = $&incm_fpeak_mhz"
end
.endc
.end
