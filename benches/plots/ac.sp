ASHEN AC response at the trimmed code, for the datasheet

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../../spice/ashen.spice
.include ../include/tuner_reset.spi

.include ../include/trim.spi
.include ../include/opcheck.spi

.control
* RESPONSE FROM 1 TO 100 MHZ
save inp inn outp outn
setplot new
ac dec 200 1meg 100meg
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
wrdata ac_response.dat gain_db

set plot_valid = 0
if $trim_ok eq 1 and $op_ok eq 1
  set plot_valid = 1
end
echo "plot_code = $trim_code"
echo "plot_valid = $plot_valid"
.endc
.end
