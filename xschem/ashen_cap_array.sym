v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60.0 60 60.0 {}
L 4 -80 -40.0 -60 -40.0 {}
T {D0} -55 -46.0 0 0 0.2 0.2 {}
L 4 -80 -20.0 -60 -20.0 {}
T {D1} -55 -26.0 0 0 0.2 0.2 {}
L 4 -80 0.0 -60 0.0 {}
T {D2} -55 -6.0 0 0 0.2 0.2 {}
L 4 -80 20.0 -60 20.0 {}
T {D3} -55 14.0 0 0 0.2 0.2 {}
L 4 -80 40.0 -60 40.0 {}
T {VSS} -55 34.0 0 0 0.2 0.2 {}
L 4 60 -40.0 80 -40.0 {}
T {P} 55 -46.0 0 1 0.2 0.2 {}
L 4 60 -20.0 80 -20.0 {}
T {N} 55 -26.0 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=P dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=N dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D0 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=D2 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {@symname} -50 -80.0 0 0 0.25 0.25 {}
T {@name} -50 65.0 0 0 0.25 0.25 {}
