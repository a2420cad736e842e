v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -170 80 170 {}
L 4 80 -150 100 -150 {}
T {VDD} 75 -156 0 1 0.2 0.2 {}
L 4 80 -130 100 -130 {}
T {VSS} 75 -136 0 1 0.2 0.2 {}
L 4 80 -110 100 -110 {}
T {VDDL} 75 -116 0 1 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
T {PD} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {AUTO} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {RSTN} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {TCLK} -75 -96 0 0 0.2 0.2 {}
L 4 80 -90 100 -90 {}
T {TCLKL} 75 -96 0 1 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {D0} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {D1} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {D2} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {D3} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {LC0} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {LC1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {LC2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {LC3} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {LBUSY} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {LSTORE} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {LWRITE} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {LFAIL} -75 144 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {A0} 75 -76 0 1 0.2 0.2 {}
L 4 80 -50 100 -50 {}
T {A1} 75 -56 0 1 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {A2} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {A3} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {SRCH} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {SRCHB} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {DONE} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
T {FAIL} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
T {PDL} 75 84 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=VDD dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=VSS dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=VDDL dir=out}
B 5 -102.5 -152.5 -97.5 -147.5 {name=PD dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=AUTO dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=RSTN dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=TCLK dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=TCLKL dir=out}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D0 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D2 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=D3 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=LC0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=LC1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=LC2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=LC3 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=LBUSY dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=LSTORE dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=LWRITE dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=LFAIL dir=in}
B 5 97.5 -72.5 102.5 -67.5 {name=A0 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=A1 dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=A2 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=A3 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=SRCH dir=out}
B 5 97.5 27.5 102.5 32.5 {name=SRCHB dir=out}
B 5 97.5 47.5 102.5 52.5 {name=DONE dir=out}
B 5 97.5 67.5 102.5 72.5 {name=FAIL dir=out}
B 5 97.5 87.5 102.5 92.5 {name=PDL dir=out}
T {@symname} -70 -190 0 0 0.25 0.25 {}
T {@name} -70 175 0 0 0.25 0.25 {}
