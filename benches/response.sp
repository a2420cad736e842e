ASHEN response at the trimmed code

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include include/fixture.spi
.include ../spice/ashen.spice

.include include/trim.spi
.include include/opcheck.spi

.control
* FIGURES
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
.end
