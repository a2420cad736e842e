v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SERIES SWITCHES} -300 -340 0 0 0.3 0.3 {}
T {nfet_01v8_lvt, 3/0.15 a side. At VCM and 1.62 V the body effect leaves little
drive: about 5 kOhm at ss_hot, which adds under 2% to the filter's input noise, and
about 12 kOhm at ss_cold, a pole near 100 MHz with the G1 gates. It adds 3 to 5% to
the pins. A 1 um switch meets 2% of load but reads 14 to 37 kOhm at ss, costing 10%
of noise and 2 dB of gain. Not native: with SRCHB low and the pins at VSS a native
switch would still conduct} -300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=SRCHB}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {closed while SRCH is low} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MS2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=SRCHB}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=INN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {VCM TIES} -300 160 0 0 0.3 0.3 {}
T {Minimum devices: they only hold the G1 gates at VCM during a search} -300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MT1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=SRCH}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MT2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l13 lab=SRCH}
C {devices/lab_pin.sym} 320 270 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 320 330 0 0 {name=l15 lab=VCM}
C {devices/lab_pin.sym} 320 300 0 0 {name=l16 lab=VSS}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=GP}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=SRCH}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=SRCHB}
C {devices/iopin.sym} -600 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -600 -60 0 0 {name=p9 lab=VSS}
