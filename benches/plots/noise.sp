ASHEN input-referred noise density at the trimmed code, for the datasheet

.param amp1=0 f1=1meg td1=0 amp2=0 f2=15meg
.param pd0=0 pd1=0 pd2=0 tpd1=1 tpd2=2
.param code=5
.include ../include/fixture.spi
xdut vdd 0 inp inn outp outn iref pd d0 d1 d2 d3 tclk tune auto rstn done fail q0 q1 q2 q3 ashen
.include ../../spice/ashen.spice
.include ../include/tuner_reset.spi

.include ../include/trim.spi
.include ../include/opcheck.spi
.include ../include/noise.spi

.control
* DENSITY FROM 1 TO 100 MHZ
* noise leaves its integrated plot current, and the plot numbers vary from run to run,
* so that plot is destroyed to bring the spectrum back. Scaling by the drive from
* noise.spi refers the density to 1 V differential at the source.
save inoise_spectrum
noise v(outp,outn) vt1p dec 50 1meg 100meg
destroy $curplot
let density_nv = 1e9*inoise_spectrum*$noise_drive
wrdata noise_density.dat density_nv

set plot_valid = 0
if $trim_ok eq 1 and $op_ok eq 1 and $noise_drive gt 0.5
  set plot_valid = 1
end
echo "plot_code = $trim_code"
echo "plot_valid = $plot_valid"
.endc
.end
