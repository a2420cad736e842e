v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 -40 {}
L 4 -60 80 60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -100 -20 -67 {}
L 4 0 -100 0 -60 {}
L 4 20 -100 20 -54 {}
L 4 -20 67 -20 100 {}
L 4 0 60 0 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VP dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=PDI dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=PDBI dir=in}
B 5 17.5 -102.5 22.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} -45 10 0 0 0.25 0.25 {}
T {+} -55 -48 0 0 0.2 0.2 {}
T {-} -55 32 0 0 0.2 0.2 {}
