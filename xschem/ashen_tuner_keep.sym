v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -180 80 180 {}
L 4 80 -160 100 -160 {}
T {VDD} 75 -166 0 1 0.2 0.2 {}
L 4 80 -140 100 -140 {}
T {VSS} 75 -146 0 1 0.2 0.2 {}
L 4 80 -120 100 -120 {}
T {VDDL} 75 -126 0 1 0.2 0.2 {}
L 4 -100 -160 -80 -160 {}
T {PD} -75 -166 0 0 0.2 0.2 {}
L 4 -100 -140 -80 -140 {}
T {AUTO} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
T {RSTN} -75 -126 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
T {TCLK} -75 -106 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
T {TCLKL} 75 -106 0 1 0.2 0.2 {}
L 4 -100 -80 -80 -80 {}
T {D0} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
T {D1} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {D2} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {D3} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {LC0} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {LC1} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {LC2} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {LC3} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {LBUSY} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {LSTORE} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {LWRITE} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {LFAIL} -75 134 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {A0} 75 -86 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {A1} 75 -66 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {A2} 75 -46 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {A3} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {SRCH} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {SRCHB} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {DONE} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {FAIL} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {PDL} 75 74 0 1 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {TUNE} -75 154 0 0 0.2 0.2 {}
L 4 80 100 100 100 {}
T {REQ} 75 94 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VDD dir=inout}
B 5 97.5 -142.5 102.5 -137.5 {name=VSS dir=inout}
B 5 97.5 -122.5 102.5 -117.5 {name=VDDL dir=out}
B 5 -102.5 -162.5 -97.5 -157.5 {name=PD dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=AUTO dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=RSTN dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=TCLK dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=TCLKL dir=out}
B 5 -102.5 -82.5 -97.5 -77.5 {name=D0 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D2 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=D3 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LC0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=LC1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=LC2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=LC3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=LBUSY dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=LSTORE dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=LWRITE dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=LFAIL dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=A0 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=A1 dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=A2 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=A3 dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=SRCH dir=out}
B 5 97.5 17.5 102.5 22.5 {name=SRCHB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=DONE dir=out}
B 5 97.5 57.5 102.5 62.5 {name=FAIL dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PDL dir=out}
B 5 -102.5 157.5 -97.5 162.5 {name=TUNE dir=in}
B 5 97.5 97.5 102.5 102.5 {name=REQ dir=out}
T {@symname} -70 -200 0 0 0.25 0.25 {}
T {@name} -70 185 0 0 0.25 0.25 {}
