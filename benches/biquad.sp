ASHEN single biquad at its own best code

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
* The filter alone: the macro's tuner pins and their loads are not in this bench.
.include include/drive.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 ashen_single

* ONE BIQUAD WITH ITS BIAS
* The replica bias stays a schematic, judged in signoff/ashen.toml. The output carries
* the fixture's 0.5 pF, the load of the third biquad in the filter.
.include ../build/xschem/ashen_replica_bias.spice
.include ../spice/ashen_biquad.spice
.subckt ashen_single VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3
xcore VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3 ashen_single_core
.ends ashen_single

* The inner level keeps the bias at the macro's probe path, xdut.xcore.xbias.
.subckt ashen_single_core VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias
xbq INP INN OUTP OUTN vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad
.ends ashen_single_core

.control
* 23 units of two branches
set opcheck_branches = 46
.endc
.control
set trim_bisect = 1
.endc
.include include/trim.spi
.include include/opcheck.spi

* FIGURES
.control
if $trim_ok eq 1 and $op_ok eq 1
  echo "fc_mhz = $trim_fc_mhz"
else
  echo "fc_mhz = 0"
end
echo "centre_gain_db = $trim_centre_db"
.endc
.end
