v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The PMOS that are off while SRCH is low (enable, inverter and output NOR) are pfet_01v8_hvt:
a pfet_01v8 of L = 0.15 leaks 57 nA/um at ff_hot and 1.98 V, against 0.1 nA/um for the hvt device.} -300 -700 0 0 0.2 0.2 {}
T {BIAS} -300 -640 0 0 0.3 0.3 {}
T {A resistor sets the current, so each stage drop I x R is a resistor ratio
and the gain gm x R moves only with temperature; VP is left unused} -300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -500 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l1 lab=SRCHB}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=btop}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {enable} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RB
W=0.35
L=75
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l5 lab=btop}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l6 lab=nbias}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l7 lab=VSS}
T {10 uA at tt} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MB2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l11 lab=VSS}
T {mirror diode} 260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l12 lab=SRCHB}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l15 lab=VSS}
T {off clamp} 460 -320 0 0 0.2 0.2 {}
T {PREAMPLIFIERS} -300 -160 0 0 0.3 0.3 {}
T {Three resistor-loaded lvt pairs, gain near 8 and pole near 500 MHz each: a linear
chain keeps the delay the same for 17 and 52 mVpp; 2/0.15 inputs keep the first
stage under 3 fF a side} -300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RL1a
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 0 30 0 0 {name=l17 lab=a1n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RL1b
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l20 lab=a1p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 120 0 0 {name=MI1a L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -40 120 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 0 90 0 0 {name=l23 lab=a1n}
C {devices/lab_pin.sym} 0 150 0 0 {name=l24 lab=t1}
C {devices/lab_pin.sym} 0 120 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 120 0 0 {name=MI1b L=0.15 W=4.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 160 120 0 0 {name=l26 lab=INN}
C {devices/lab_pin.sym} 200 90 0 0 {name=l27 lab=a1p}
C {devices/lab_pin.sym} 200 150 0 0 {name=l28 lab=t1}
C {devices/lab_pin.sym} 200 120 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 240 0 0 {name=MT1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 240 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 100 210 0 0 {name=l31 lab=t1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 100 240 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RL2a
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 500 30 0 0 {name=l35 lab=a2n}
C {devices/lab_pin.sym} 480 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RL2b
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 700 30 0 0 {name=l38 lab=a2p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 120 0 0 {name=MI2a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 120 0 0 {name=l40 lab=a1p}
C {devices/lab_pin.sym} 500 90 0 0 {name=l41 lab=a2n}
C {devices/lab_pin.sym} 500 150 0 0 {name=l42 lab=t2}
C {devices/lab_pin.sym} 500 120 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 120 0 0 {name=MI2b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 0 {name=l44 lab=a1n}
C {devices/lab_pin.sym} 700 90 0 0 {name=l45 lab=a2p}
C {devices/lab_pin.sym} 700 150 0 0 {name=l46 lab=t2}
C {devices/lab_pin.sym} 700 120 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 240 0 0 {name=MT2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 240 0 0 {name=l48 lab=nbias}
C {devices/lab_pin.sym} 600 210 0 0 {name=l49 lab=t2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 600 240 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RL3a
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l53 lab=a3n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RL3b
W=0.35
L=50
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l56 lab=a3p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 120 0 0 {name=MI3a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 960 120 0 0 {name=l58 lab=a2p}
C {devices/lab_pin.sym} 1000 90 0 0 {name=l59 lab=a3n}
C {devices/lab_pin.sym} 1000 150 0 0 {name=l60 lab=t3}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 120 0 0 {name=MI3b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l62 lab=a2n}
C {devices/lab_pin.sym} 1200 90 0 0 {name=l63 lab=a3p}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l64 lab=t3}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=MT3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 1100 210 0 0 {name=l67 lab=t3}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1100 240 0 0 {name=l69 lab=VSS}
T {OUTPUT STAGE} -300 320 0 0 0.3 0.3 {}
T {Mirror-loaded pair to a single end, then an inverter and a NOR that holds OUT low while SRCH is low} -300 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MM1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l70 lab=mdiode}
C {devices/lab_pin.sym} 20 470 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l72 lab=mdiode}
C {devices/lab_pin.sym} 20 500 0 0 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MM2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 500 0 0 {name=l74 lab=mdiode}
C {devices/lab_pin.sym} 220 470 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 220 530 0 0 {name=l76 lab=sout}
C {devices/lab_pin.sym} 220 500 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 620 0 0 {name=MI4a L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 620 0 0 {name=l78 lab=a3p}
C {devices/lab_pin.sym} 20 590 0 0 {name=l79 lab=mdiode}
C {devices/lab_pin.sym} 20 650 0 0 {name=l80 lab=t4}
C {devices/lab_pin.sym} 20 620 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=MI4b L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 620 0 0 {name=l82 lab=a3n}
C {devices/lab_pin.sym} 220 590 0 0 {name=l83 lab=sout}
C {devices/lab_pin.sym} 220 650 0 0 {name=l84 lab=t4}
C {devices/lab_pin.sym} 220 620 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 740 0 0 {name=MT4 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 740 0 0 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 120 710 0 0 {name=l87 lab=t4}
C {devices/lab_pin.sym} 120 770 0 0 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 120 740 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MU1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l90 lab=SRCH}
C {devices/lab_pin.sym} 420 470 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 420 530 0 0 {name=l92 lab=sout}
C {devices/lab_pin.sym} 420 500 0 0 {name=l93 lab=VDD}
T {parks sout high while off, so the inverter draws no current} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 500 0 0 {name=MN1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 680 500 0 0 {name=l94 lab=sout}
C {devices/lab_pin.sym} 720 470 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 720 530 0 0 {name=l96 lab=x1}
C {devices/lab_pin.sym} 720 500 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 620 0 0 {name=l98 lab=sout}
C {devices/lab_pin.sym} 720 590 0 0 {name=l99 lab=x1}
C {devices/lab_pin.sym} 720 650 0 0 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 720 620 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 380 0 0 {name=MO1 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 380 0 0 {name=l102 lab=SRCHB}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l104 lab=x2}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MO2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 500 0 0 {name=l106 lab=x1}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l107 lab=x2}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l108 lab=OUT}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MO3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 620 0 0 {name=l110 lab=x1}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l111 lab=OUT}
C {devices/lab_pin.sym} 1020 650 0 0 {name=l112 lab=VSS}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MO4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 620 0 0 {name=l114 lab=SRCHB}
C {devices/lab_pin.sym} 1220 590 0 0 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l117 lab=VSS}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=VP}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=SRCH}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=SRCHB}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=VSS}
