v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Minimum nfet_01v8 switches: in power-down they only hold the integrator
nodes near VPARK, and when enabled they add under 2 fF to each node.} -300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=PDI}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=V1P}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l4 lab=VPARK}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 lab=PDI}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l6 lab=V1N}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 180 30 0 0 {name=l8 lab=VPARK}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 lab=PDI}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l10 lab=V2P}
C {devices/lab_pin.sym} 340 0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 340 30 0 0 {name=l12 lab=VPARK}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=l13 lab=PDI}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l14 lab=V2N}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 500 30 0 0 {name=l16 lab=VPARK}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=V1P}
C {devices/iopin.sym} -300 -70 0 0 {name=p2 lab=V1N}
C {devices/iopin.sym} -300 -40 0 0 {name=p3 lab=V2P}
C {devices/iopin.sym} -300 -10 0 0 {name=p4 lab=V2N}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=VPARK}
C {devices/ipin.sym} -300 50 0 0 {name=p6 lab=PDI}
C {devices/iopin.sym} -300 80 0 0 {name=p7 lab=VSS}
