v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REPLICA HALF-CELL} -450 -460 0 0 0.3 0.3 {}
T {ERROR AMPLIFIER AND HOLD SWITCH} -50 -460 0 0 0.3 0.3 {}
T {START-UP AND VR PARK} 750 -460 0 0 0.3 0.3 {}
T {PD BUFFER} 1350 -460 0 0 0.3 0.3 {}
T {VCM AND VPARK DIVIDERS} -450 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MR7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l1 lab=PDI}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l4 lab=rhead}
T {header, half the unit width for half its current} -360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -180 0 0 {name=MR3 L=1 W=1.45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} -380 -210 0 0 {name=l6 lab=rhead}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l8 lab=vr}
T {replica load, as unit M3} -360 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -60 0 0 {name=MR1 L=1.75 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l9 lab=vcm}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l10 lab=vr}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l12 lab=rtail}
T {replica input, as unit M1} -360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 60 0 0 {name=MR5 L=1.5 W=1.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 60 0 0 {name=l13 lab=vr}
C {devices/lab_pin.sym} -380 30 0 0 {name=l14 lab=rtail}
C {devices/lab_pin.sym} -380 60 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 90 0 0 {name=l16 lab=rfoot}
T {replica tail, as unit M5, gate on its own output} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 180 0 0 {name=MR8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 180 0 0 {name=l17 lab=PDBI}
C {devices/lab_pin.sym} -380 150 0 0 {name=l18 lab=rfoot}
C {devices/lab_pin.sym} -380 180 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -380 210 0 0 {name=l20 lab=VSS}
T {footer, half the unit width} -360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MA3 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l21 lab=amid}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l24 lab=amid}
T {lvt mirror keeps amid near Vp; 16 um L with the 8/8 pair keeps the offset sigma near 1 mV} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MA4 L=16 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l25 lab=amid}
C {devices/lab_pin.sym} 260 -330 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 260 -270 0 0 {name=l28 lab=vpamp}
T {mirror output} 280 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -180 0 0 {name=MA1 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l29 lab=vr}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l30 lab=amid}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l32 lab=atail}
T {input on vr, so vr up pulls Vp up; 8/8 lvt for matching and tail headroom at ss_cold} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -180 0 0 {name=MA2 L=8 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l33 lab=vcm}
C {devices/lab_pin.sym} 260 -210 0 0 {name=l34 lab=vpamp}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 260 -150 0 0 {name=l36 lab=atail}
T {input on vcm} 280 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 -60 0 0 {name=MA5 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l37 lab=IREF}
C {devices/lab_pin.sym} 140 -90 0 0 {name=l38 lab=atail}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l40 lab=aen}
T {tail, 5 uA from IREF} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=MA6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 60 0 0 {name=l41 lab=PDBI}
C {devices/lab_pin.sym} 140 30 0 0 {name=l42 lab=aen}
C {devices/lab_pin.sym} 140 60 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 140 90 0 0 {name=l44 lab=VSS}
T {tail off in power-down} 160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -60 0 0 {name=MI1 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -60 0 0 {name=l45 lab=IREF}
C {devices/lab_pin.sym} -100 -90 0 0 {name=l46 lab=IREF}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l48 lab=VSS}
T {IREF diode, always on so the reference source never opens} -80 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MA7 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l49 lab=PDBI}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l52 lab=vpamp}
T {parks vpamp at VDD in power-down, keeps MS1 hard off} 520 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MS1 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l53 lab=PDBI}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l54 lab=vpamp}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l56 lab=VP}
T {Vp hold switch; wide so gm x Ron stays small} 520 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MU2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l57 lab=PDI}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l60 lab=ups}
T {cuts the detector in power-down} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MU1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l61 lab=vr}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l62 lab=ups}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l64 lab=ustart}
T {weak pull-up, trip near Vth of MU3, under 0.5 uA} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MU3 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l65 lab=vr}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l66 lab=ustart}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l68 lab=VSS}
T {vr detector} 840 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -180 0 0 {name=MU4 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l69 lab=ustart}
C {devices/lab_pin.sym} 1060 -210 0 0 {name=l70 lab=vpamp}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l72 lab=uleg}
T {start-up pull-down on vpamp} 1080 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -60 0 0 {name=MU5 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l73 lab=PDBI}
C {devices/lab_pin.sym} 1060 -90 0 0 {name=l74 lab=uleg}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l76 lab=VSS}
T {leg off in power-down} 1080 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -180 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -180 0 0 {name=l77 lab=PDI}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l78 lab=vr}
C {devices/lab_pin.sym} 1300 -180 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1300 -150 0 0 {name=l80 lab=VPARK}
T {parks vr at VPARK in power-down} 1320 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 360 0 0 {name=MV1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -420 360 0 0 {name=l81 lab=PDI}
C {devices/lab_pin.sym} -380 330 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} -380 360 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} -380 390 0 0 {name=l84 lab=vtop}
T {vcm divider on only while enabled; L = 0.5 for its off leakage} -360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MB2 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l85 lab=PD}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l88 lab=PDBI}
T {drives 69 footers and the replica footer, 0.5 pF; L = 0.5 for its off leakage} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l89 lab=PD}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l90 lab=PDBI}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l92 lab=VSS}
T {PDBI falls in 2 ns at ss} 1440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -60 0 0 {name=MB4 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l93 lab=PDBI}
C {devices/lab_pin.sym} 1420 -90 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} 1420 -60 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l96 lab=PDI}
T {drives 69 headers, the replica header and 12 hold switches, 1.4 pF; L = 0.5 for leakage} 1440 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 60 0 0 {name=MB3 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l97 lab=PDBI}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l98 lab=PDI}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l100 lab=VSS}
T {PDI edges within 4 ns at ss} 1440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 360 0 0 {name=RV1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 330 0 0 {name=l101 lab=vtop}
C {devices/lab_pin.sym} -200 390 0 0 {name=l102 lab=vc1}
C {devices/lab_pin.sym} -220 360 0 0 {name=l103 lab=VSS}
T {vcm divider, 5.6 uA at tt, 7.1 uA at ff_cold, settles in 40 ns} -180 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 480 0 0 {name=RV2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 450 0 0 {name=l104 lab=vc1}
C {devices/lab_pin.sym} -200 510 0 0 {name=l105 lab=vcm}
C {devices/lab_pin.sym} -220 480 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 600 0 0 {name=RV3
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 570 0 0 {name=l107 lab=vcm}
C {devices/lab_pin.sym} -200 630 0 0 {name=l108 lab=vc2}
C {devices/lab_pin.sym} -220 600 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 720 0 0 {name=RV4
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 690 0 0 {name=l110 lab=vc2}
C {devices/lab_pin.sym} -200 750 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -220 720 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RK1
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 200 430 0 0 {name=l114 lab=vk1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l115 lab=VSS}
T {VPARK divider, 7.8 Mohm and 0.25 uA at ff_cold} 220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 400 0 0 {name=RK2
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l116 lab=vk1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l117 lab=vk2}
C {devices/lab_pin.sym} 300 400 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 400 0 0 {name=RK3
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l119 lab=vk2}
C {devices/lab_pin.sym} 440 430 0 0 {name=l120 lab=vk3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 400 0 0 {name=RK4
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l122 lab=vk3}
C {devices/lab_pin.sym} 560 430 0 0 {name=l123 lab=VPARK}
C {devices/lab_pin.sym} 540 400 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 400 0 0 {name=RK5
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 680 370 0 0 {name=l125 lab=VPARK}
C {devices/lab_pin.sym} 680 430 0 0 {name=l126 lab=vk5}
C {devices/lab_pin.sym} 660 400 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RK6
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l128 lab=vk5}
C {devices/lab_pin.sym} 800 430 0 0 {name=l129 lab=vk6}
C {devices/lab_pin.sym} 780 400 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 920 400 0 0 {name=RK7
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l131 lab=vk6}
C {devices/lab_pin.sym} 920 430 0 0 {name=l132 lab=vk7}
C {devices/lab_pin.sym} 900 400 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 400 0 0 {name=RK8
W=0.35
L=1150
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l134 lab=vk7}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CH1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l137 lab=VP}
C {devices/lab_pin.sym} 800 230 0 0 {name=l138 lab=VSS}
T {Vp hold, 4 pF: dominant pole with the 138 load gates, and it holds the charge the loads give up in power-down} 820 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CK1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l139 lab=VPARK}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l140 lab=VSS}
T {VPARK hold, 1.25 pF against the park kick} 1020 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 200 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l141 lab=vpamp}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l142 lab=VSS}
C {devices/capa.sym} 1300 200 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l143 lab=vr}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l144 lab=VSS}
C {devices/capa.sym} 1400 200 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l145 lab=vcm}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l146 lab=VSS}
T {wire load estimates} 1200 560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -700 -370 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -700 -340 0 0 {name=p3 lab=VP}
C {devices/opin.sym} -700 -310 0 0 {name=p4 lab=VPARK}
C {devices/opin.sym} -700 -280 0 0 {name=p5 lab=PDI}
C {devices/opin.sym} -700 -250 0 0 {name=p6 lab=PDBI}
C {devices/iopin.sym} -700 -220 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -700 -190 0 0 {name=p8 lab=VSS}
