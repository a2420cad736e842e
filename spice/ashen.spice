* ASHEN sixth-order Gm-C bandpass macro, 15 MHz, with its automatic tuner
* Three equal biquads share one replica bias. Biquads 1 and 2 drive only the next
* G1, so each of their outputs carries a dummy MIM load equal to the 0.5 pF output
* load less about 0.14 pF of the next stage's six G1 gates, which keeps the three w0 within 1%.

.include ashen_biquad.spice

* ANALOG CORE
* The filter and the tuner's analog cells. A0 to A3 drive the arrays. SRCH is high
* while a search runs: the input switches then open G1 of biquad 1 from the pins and
* hold its gates at VCM, the comparator watches the output and the injection unit
* closes the loop into V1 of biquad 1.
.subckt ashen_core VDD VSS INP INN OUTP OUTN IREF PD A0 A1 A2 A3 SRCH SRCHB CMP

* BIAS AND POWER-DOWN CONTROL
xbias IREF PD vp vpark pdi pdbi VDD VSS ashen_replica_bias

* INPUT SWITCHES
xinput INP INN g1p g1n vcm SRCH SRCHB VDD VSS ashen_tuner_input

* CASCADE
xbq1 g1p g1n m1p m1n vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad
xbq2 m1p m1n m2p m2n vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad
xbq3 m2p m2n OUTP OUTN vp vpark pdi pdbi A0 A1 A2 A3 VDD VSS ashen_biquad

* DUMMY LOADS, 0.36 pF
xcd1p m1p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd1n m1n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2p m2p VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1
xcd2n m2n VSS sky130_fd_pr__cap_mim_m3_1 W=13.2 L=13.2 MF=1 m=1

* RELAY LOOP
* The injection unit is one more transconductor unit, off unless SRCH is high.
xcmp OUTP OUTN CMP vp SRCH SRCHB VDD VSS ashen_comparator
xinj CMP injp injn vcm SRCH SRCHB VDD VSS ashen_injection
xinjgm injp injn m1p m1n vp SRCHB SRCH VDD VSS ashen_transconductor

* WIRE LOAD ESTIMATES
* The Vp, VPARK and control lines run the length of the three biquads.
cwvp vp VSS 100f
cwvpark vpark VSS 100f
cwpdi pdi VSS 100f
cwpdbi pdbi VSS 100f

.ends ashen_core

* MACRO
* The tuner's logic runs on VDDL, which the always-on leaf cuts in power-down. The
* leaf holds the kept code, DONE and FAIL, and chooses what drives the arrays.
.subckt ashen VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3 TCLK TUNE AUTO RSTN DONE FAIL Q0 Q1 Q2 Q3

xcore VDD VSS INP INN OUTP OUTN IREF PD Q0 Q1 Q2 Q3 srch srchb cmp ashen_core

xkeep VDD VSS vddl PD AUTO RSTN TCLK tclkl D0 D1 D2 D3 lc0 lc1 lc2 lc3 lbusy lstore
+ lwrite lfail Q0 Q1 Q2 Q3 srch srchb DONE FAIL pdl TUNE req ashen_tuner_keep

* PDL stays high until VDDL is up, so the logic wakes in reset. The logic starts a
* search on the level of req, the leaf's flip-flop clocked by TUNE, because TCLKL only
* runs from a request to the end of the search.
xlogic tclkl RSTN pdl AUTO req cmp lc0 lc1 lc2 lc3 lbusy lstore lwrite lfail vddl VSS
+ ashen_tuner

.ends ashen
