* ashen_tuner run by Icarus through d_cosim
* The image is built by make tuner-cosim. VDDL is not modelled: the outputs swing 0 to
* {vdd} whatever the logic's supply, and the always-on leaf isolates them in power-down.
.subckt ashen_tuner CLK RSTN PD AUTO TUNE OSC CODE0 CODE1 CODE2 CODE3 BUSY STORE WRITE FAIL VDDL VSS

* INPUT BRIDGES
ain [CLK RSTN PD AUTO TUNE OSC] [dclk drstn dpd dauto dtune dosc] tuner_in
.model tuner_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* The vector order is that of the module's ports, code MSB first.
alogic [dclk drstn dpd dauto dtune dosc] [dcode3 dcode2 dcode1 dcode0 dbusy dstore dwrite dfail]
+ tuner_logic
.model tuner_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ashen_tuner.vvp"]
+ delay=10p

* OUTPUT BRIDGES
aout [dcode0 dcode1 dcode2 dcode3 dbusy dstore dwrite dfail]
+ [CODE0 CODE1 CODE2 CODE3 BUSY STORE WRITE FAIL] tuner_out
.model tuner_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends ashen_tuner
