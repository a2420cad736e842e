v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair: 2.2/1.75 lvt, 75 uS and 10 uA a branch at tt; the long channel
gives a wide overdrive, which narrows the gm spread over the corners to 2.7 to 1} -420 -420 0 0 0.25 0.25 {}
T {Loads: 1.45/1 lvt in saturation, gm 0.55 of the input's;
lvt keeps Vp above 0.65 V at ss_cold} -420 -360 0 0 0.25 0.25 {}
T {Tail: 1.75/1.5 nfet_01v8 pair, gates on the outputs; the higher threshold
and L = 1.5 keep gds/gm of the tail near 1.3 at ff_hot, return ratio 0.32} -420 -300 0 0 0.25 0.25 {}
T {Header and footer off in power-down; footer drop under 10 mV} -420 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M7 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
T {header, L = 0.5 to cut its off leakage in power-down; 47 mV at 20 uA} 240 -200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l1 lab=PDI}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l4 lab=head}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -60 0 0 {name=M3 L=1 W=1.45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l5 lab=VP}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l6 lab=head}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l8 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -60 0 0 {name=M4 L=1 W=1.45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l9 lab=VP}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l10 lab=head}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 lab=OUTP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M1 L=1.75 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 120 30 0 0 {name=l14 lab=OUTN}
C {devices/lab_pin.sym} 120 60 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 90 0 0 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 60 0 0 {name=M2 L=1.75 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 0 {name=l17 lab=INN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l18 lab=OUTP}
C {devices/lab_pin.sym} 320 60 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 90 0 0 {name=l20 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=M5 L=1.5 W=1.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 180 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 120 150 0 0 {name=l22 lab=tail}
C {devices/lab_pin.sym} 120 180 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 210 0 0 {name=l24 lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=M6 L=1.5 W=1.75 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 180 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 320 150 0 0 {name=l26 lab=tail}
C {devices/lab_pin.sym} 320 180 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 210 0 0 {name=l28 lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M8 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
T {footer, under 5 mV at 38 uA (ff_cold)} 240 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 180 300 0 0 {name=l29 lab=PDBI}
C {devices/lab_pin.sym} 220 270 0 0 {name=l30 lab=foot}
C {devices/lab_pin.sym} 220 300 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 330 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 480 -40 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l34 lab=VSS}
C {devices/capa.sym} 560 -40 0 0 {name=C2 m=1 value=2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l35 lab=OUTN}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l36 lab=VSS}
T {wire load estimates} 480 20 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 0 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -200 30 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=VP}
C {devices/ipin.sym} -300 90 0 0 {name=p6 lab=PDI}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=PDBI}
C {devices/iopin.sym} -200 60 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 90 0 0 {name=p9 lab=VSS}
