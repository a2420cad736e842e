* ASHEN sixth-order Gm-C bandpass macro, 15 MHz
* Three equal biquads share one replica bias. Biquads 1 and 2 drive only the next
* G1, so each of their outputs carries a dummy MIM load equal to the 0.5 pF output
* load less about 0.14 pF of the next stage's six G1 gates, which keeps the three w0 within 1%.

.include ashen_biquad.spice

.subckt ashen VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3

* BIAS AND POWER-DOWN CONTROL
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias

* CASCADE
xbq1 INP INN m1p m1n vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad
xbq2 m1p m1n m2p m2n vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad
xbq3 m2p m2n OUTP OUTN vp vpark pdi pdbi D0 D1 D2 D3 VDD VSS ashen_biquad

* DUMMY LOADS, 0.36 pF
xcd1p m1p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd1n m1n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2p m2p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2n m2n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1

* WIRE LOAD ESTIMATES
* The Vp, VPARK and control lines run the length of the three biquads.
cwvp vp VSS 100f
cwvpark vpark VSS 100f
cwpdi pdi VSS 100f
cwpdbi pdbi VSS 100f

.ends ashen
