v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VPARK dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PDI dir=out}
B 5 97.5 37.5 102.5 42.5 {name=PDBI dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -60 10 0 0 0.25 0.25 {}
T {IREF} -75 -47 0 0 0.2 0.2 {}
T {PD} -75 33 0 0 0.2 0.2 {}
T {VP} 75 -47 0 1 0.2 0.2 {}
T {VPARK} 75 -27 0 1 0.2 0.2 {}
T {PDI} 75 13 0 1 0.2 0.2 {}
T {PDBI} 75 33 0 1 0.2 0.2 {}
