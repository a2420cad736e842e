* TUNER LOGIC HELD IN RESET
* With AUTO low, or PD high, the logic's abort holds every flip-flop in reset and every
* output low, and no clock reaches it. The benches of the specified filter carry this
* view: one output stage of the library's inv_1 size a pin, input on VDDL, on the
* logic's own supply. The tuning bench runs the logic itself, and the power-down bench
* its synthesised netlist.
.subckt ashen_tuner CLK RSTN PD AUTO TUNE OSC CODE0 CODE1 CODE2 CODE3 BUSY STORE WRITE FAIL VDDL VSS
xn0 CODE0 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp0 CODE0 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xn1 CODE1 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp1 CODE1 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xn2 CODE2 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp2 CODE2 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xn3 CODE3 VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp3 CODE3 VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xnbusy BUSY VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xpbusy BUSY VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xnstore STORE VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xpstore STORE VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xnwrite WRITE VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xpwrite WRITE VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xnfail FAIL VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xpfail FAIL VDDL VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends ashen_tuner
