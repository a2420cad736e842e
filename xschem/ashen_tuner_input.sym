v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -60 70 60 {}
L 4 -90 -40 -70 -40 {}
T {INP} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
T {INN} -65 -26 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
T {GP} 65 -46 0 1 0.2 0.2 {}
L 4 70 -20 90 -20 {}
T {GN} 65 -26 0 1 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {VCM} -65 -6 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
T {SRCH} -65 14 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
T {SRCHB} -65 34 0 0 0.2 0.2 {}
L 4 70 0 90 0 {}
T {VDD} 65 -6 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
T {VSS} 65 14 0 1 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=INP dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=INN dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=GP dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=GN dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=VCM dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=SRCH dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=SRCHB dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
T {@symname} -70 -80 0 0 0.25 0.25 {}
T {@name} -70 65 0 0 0.25 0.25 {}
