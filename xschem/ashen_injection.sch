v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The PMOS that are off while SRCH is low (here the ladder switch) are pfet_01v8_hvt:
a pfet_01v8 of L = 0.15 leaks 57 nA/um at ff_hot and 1.98 V, against 0.1 nA/um for the hvt device.} -300 -700 0 0 0.2 0.2 {}
T {REFERENCE} -300 -640 0 0 0.3 0.3 {}
T {Ladder from a switched top: VCM at half the supply and VCM +- dV beside it} -300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 lab=SRCHB}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=vtop}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {on only while SRCH is high} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RA1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l5 lab=vtop}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l6 lab=vhi}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RD1
W=0.35
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l8 lab=vhi}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l9 lab=VCM}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RD2
W=0.35
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l12 lab=vlo}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RA2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l14 lab=vlo}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=CH model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l17 lab=vhi}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=CM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l21 lab=vlo}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l22 lab=VSS}
T {Decoupling, 0.2 pF a tap: the injection gates then settle
through the switches, not through the ladder} 400 -440 0 0 0.2 0.2 {}
T {STEERING} -300 40 0 0 0.3 0.3 {}
T {INJP goes to VCM + dV while CMP is high, which closes the loop with positive feedback
at the centre. lvt gates keep the switches well on at 0.8 V and 1.62 V} -300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MC1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=CMP}
C {devices/lab_pin.sym} 20 170 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=cmpb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MC2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l27 lab=CMP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l28 lab=cmpb}
C {devices/lab_pin.sym} 20 350 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l31 lab=CMP}
C {devices/lab_pin.sym} 320 170 0 0 {name=l32 lab=INJP}
C {devices/lab_pin.sym} 320 230 0 0 {name=l33 lab=vhi}
C {devices/lab_pin.sym} 320 200 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 320 0 0 {name=MSP1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l35 lab=cmpb}
C {devices/lab_pin.sym} 320 290 0 0 {name=l36 lab=vhi}
C {devices/lab_pin.sym} 320 350 0 0 {name=l37 lab=INJP}
C {devices/lab_pin.sym} 320 320 0 0 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l39 lab=cmpb}
C {devices/lab_pin.sym} 620 170 0 0 {name=l40 lab=INJP}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=vlo}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=MSP2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 320 0 0 {name=l43 lab=CMP}
C {devices/lab_pin.sym} 620 290 0 0 {name=l44 lab=vlo}
C {devices/lab_pin.sym} 620 350 0 0 {name=l45 lab=INJP}
C {devices/lab_pin.sym} 620 320 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MSN3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 200 0 0 {name=l47 lab=CMP}
C {devices/lab_pin.sym} 920 170 0 0 {name=l48 lab=INJN}
C {devices/lab_pin.sym} 920 230 0 0 {name=l49 lab=vlo}
C {devices/lab_pin.sym} 920 200 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 320 0 0 {name=MSP3 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 320 0 0 {name=l51 lab=cmpb}
C {devices/lab_pin.sym} 920 290 0 0 {name=l52 lab=vlo}
C {devices/lab_pin.sym} 920 350 0 0 {name=l53 lab=INJN}
C {devices/lab_pin.sym} 920 320 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MSN4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l55 lab=cmpb}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l56 lab=INJN}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l57 lab=vhi}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=MSP4 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l59 lab=CMP}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l60 lab=vhi}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l61 lab=INJN}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 480 0 0 {name=l63 lab=SRCHB}
C {devices/lab_pin.sym} 320 450 0 0 {name=l64 lab=INJP}
C {devices/lab_pin.sym} 320 510 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l66 lab=VSS}
T {hold the injection gates low while off} 360 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 480 0 0 {name=l67 lab=SRCHB}
C {devices/lab_pin.sym} 620 450 0 0 {name=l68 lab=INJN}
C {devices/lab_pin.sym} 620 510 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 620 480 0 0 {name=l70 lab=VSS}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=CMP}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=INJP}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=INJN}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=SRCH}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=SRCHB}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=VSS}
