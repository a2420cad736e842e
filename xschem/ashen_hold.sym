v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50.0 60 50.0 {}
L 4 -80 -30.0 -60 -30.0 {}
T {VPARK} -55 -36.0 0 0 0.2 0.2 {}
L 4 -80 -10.0 -60 -10.0 {}
T {PDI} -55 -16.0 0 0 0.2 0.2 {}
L 4 -80 10.0 -60 10.0 {}
T {VSS} -55 4.0 0 0 0.2 0.2 {}
L 4 60 -30.0 80 -30.0 {}
T {V1P} 55 -36.0 0 1 0.2 0.2 {}
L 4 60 -10.0 80 -10.0 {}
T {V1N} 55 -16.0 0 1 0.2 0.2 {}
L 4 60 10.0 80 10.0 {}
T {V2P} 55 4.0 0 1 0.2 0.2 {}
L 4 60 30.0 80 30.0 {}
T {V2N} 55 24.0 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=V1P dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=V1N dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=V2P dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=V2N dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VPARK dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=PDI dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {@symname} -50 -70.0 0 0 0.25 0.25 {}
T {@name} -50 55.0 0 0 0.25 0.25 {}
