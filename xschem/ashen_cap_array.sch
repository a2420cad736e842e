v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unit Cu = 14.45 x 14.45 um cap_mim_m3_1, 0.43 pF; C0 = 4 units of 14.0 um, 0.40 pF.
The unit sets the first code step (at most 16% at every corner and on both views), and C0 is
made of smaller units to share what is left of the range between ss_hot and ff_cold.
Top plate (c0) on the signal node.} -300 -440 0 0 0.2 0.2 {}
T {Switches: nfet_01v8 L = 0.15, 3 um a unit;
24 um on 8Cu gives about 38 ohm at ss_cold, w Ron C 0.017 at 15 MHz with the MIM high.} -300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CFP model=cap_mim_m3_1 W=14.0 L=14.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=VSS}
T {C0, 4 units} 20 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -200 0 0 {name=CU0P model=cap_mim_m3_1 W=14.45 L=14.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -230 0 0 {name=l3 lab=P}
C {devices/lab_pin.sym} 160 -170 0 0 {name=l4 lab=b0p}
C {sky130_fd_pr/nfet_01v8.sym} 160 -110 0 0 {name=M0P L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 -110 0 0 {name=l5 lab=D0}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l6 lab=b0p}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l8 lab=VSS}
T {1Cu, 3 um} 190 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=CU1P model=cap_mim_m3_1 W=14.45 L=14.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=P}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l10 lab=b1p}
C {sky130_fd_pr/nfet_01v8.sym} 320 -110 0 0 {name=M1P L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l11 lab=D1}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l12 lab=b1p}
C {devices/lab_pin.sym} 340 -110 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l14 lab=VSS}
T {2Cu, 6 um} 350 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -200 0 0 {name=CU2P model=cap_mim_m3_1 W=14.45 L=14.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l15 lab=P}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l16 lab=b2p}
C {sky130_fd_pr/nfet_01v8.sym} 480 -110 0 0 {name=M2P L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -110 0 0 {name=l17 lab=D2}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l18 lab=b2p}
C {devices/lab_pin.sym} 500 -110 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l20 lab=VSS}
T {4Cu, 12 um} 510 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -200 0 0 {name=CU3P model=cap_mim_m3_1 W=14.45 L=14.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l21 lab=P}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l22 lab=b3p}
C {sky130_fd_pr/nfet_01v8.sym} 640 -110 0 0 {name=M3P L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l23 lab=D3}
C {devices/lab_pin.sym} 660 -140 0 0 {name=l24 lab=b3p}
C {devices/lab_pin.sym} 660 -110 0 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 660 -80 0 0 {name=l26 lab=VSS}
T {8Cu, 24 um} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CFN model=cap_mim_m3_1 W=14.0 L=14.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l27 lab=N}
C {devices/lab_pin.sym} 0 230 0 0 {name=l28 lab=VSS}
T {C0, 4 units} 20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=CU0N model=cap_mim_m3_1 W=14.45 L=14.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 170 0 0 {name=l29 lab=N}
C {devices/lab_pin.sym} 160 230 0 0 {name=l30 lab=b0n}
C {sky130_fd_pr/nfet_01v8.sym} 160 290 0 0 {name=M0N L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 290 0 0 {name=l31 lab=D0}
C {devices/lab_pin.sym} 180 260 0 0 {name=l32 lab=b0n}
C {devices/lab_pin.sym} 180 290 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 180 320 0 0 {name=l34 lab=VSS}
T {1Cu, 3 um} 190 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=CU1N model=cap_mim_m3_1 W=14.45 L=14.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l35 lab=N}
C {devices/lab_pin.sym} 320 230 0 0 {name=l36 lab=b1n}
C {sky130_fd_pr/nfet_01v8.sym} 320 290 0 0 {name=M1N L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 290 0 0 {name=l37 lab=D1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l38 lab=b1n}
C {devices/lab_pin.sym} 340 290 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 340 320 0 0 {name=l40 lab=VSS}
T {2Cu, 6 um} 350 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=CU2N model=cap_mim_m3_1 W=14.45 L=14.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l41 lab=N}
C {devices/lab_pin.sym} 480 230 0 0 {name=l42 lab=b2n}
C {sky130_fd_pr/nfet_01v8.sym} 480 290 0 0 {name=M2N L=0.15 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 0 {name=l43 lab=D2}
C {devices/lab_pin.sym} 500 260 0 0 {name=l44 lab=b2n}
C {devices/lab_pin.sym} 500 290 0 0 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 500 320 0 0 {name=l46 lab=VSS}
T {4Cu, 12 um} 510 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=CU3N model=cap_mim_m3_1 W=14.45 L=14.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=l47 lab=N}
C {devices/lab_pin.sym} 640 230 0 0 {name=l48 lab=b3n}
C {sky130_fd_pr/nfet_01v8.sym} 640 290 0 0 {name=M3N L=0.15 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l49 lab=D3}
C {devices/lab_pin.sym} 660 260 0 0 {name=l50 lab=b3n}
C {devices/lab_pin.sym} 660 290 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 660 320 0 0 {name=l52 lab=VSS}
T {8Cu, 24 um} 670 140 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=P}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=N}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=D0}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=D1}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=D2}
C {devices/ipin.sym} -300 -50 0 0 {name=p6 lab=D3}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=VSS}
T {Drawn array parasitics, from the extracted biquad; left out of the LVS netlist.
CB: each bit's bottom-plate node (plate, met2 tracks, met3 bus) to VSS and its neighbours.
The met4-over-met3 term that Magic puts across each unit is left out, since the MIM
model holds it, so this schematic stands for the silicon view.} 160 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 220 -40 0 0 {name=CB0P m=1 value=24f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 220 -70 0 0 {name=lb0p1 lab=b0p}
C {devices/lab_pin.sym} 220 -10 0 0 {name=lb0p2 lab=VSS}
C {devices/capa.sym} 380 -40 0 0 {name=CB1P m=1 value=43f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 380 -70 0 0 {name=lb1p1 lab=b1p}
C {devices/lab_pin.sym} 380 -10 0 0 {name=lb1p2 lab=VSS}
C {devices/capa.sym} 540 -40 0 0 {name=CB2P m=1 value=102f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 540 -70 0 0 {name=lb2p1 lab=b2p}
C {devices/lab_pin.sym} 540 -10 0 0 {name=lb2p2 lab=VSS}
C {devices/capa.sym} 700 -40 0 0 {name=CB3P m=1 value=142f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 700 -70 0 0 {name=lb3p1 lab=b3p}
C {devices/lab_pin.sym} 700 -10 0 0 {name=lb3p2 lab=VSS}
C {devices/capa.sym} 220 360 0 0 {name=CB0N m=1 value=24f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 220 330 0 0 {name=lb0n1 lab=b0n}
C {devices/lab_pin.sym} 220 390 0 0 {name=lb0n2 lab=VSS}
C {devices/capa.sym} 380 360 0 0 {name=CB1N m=1 value=51f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 380 330 0 0 {name=lb1n1 lab=b1n}
C {devices/lab_pin.sym} 380 390 0 0 {name=lb1n2 lab=VSS}
C {devices/capa.sym} 540 360 0 0 {name=CB2N m=1 value=99f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 540 330 0 0 {name=lb2n1 lab=b2n}
C {devices/lab_pin.sym} 540 390 0 0 {name=lb2n2 lab=VSS}
C {devices/capa.sym} 700 360 0 0 {name=CB3N m=1 value=131f footprint=1206 device="bottom plate" lvs_ignore=open}
C {devices/lab_pin.sym} 700 330 0 0 {name=lb3n1 lab=b3n}
C {devices/lab_pin.sym} 700 390 0 0 {name=lb3n2 lab=VSS}
