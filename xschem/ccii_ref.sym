v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VBN dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=RET dir=inout}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {VBP} 25 -27 0 0 0.2 0.2 {}
T {VBN} 25 13 0 0 0.2 0.2 {}
T {RET} -55 -7 0 0 0.2 0.2 {}
T {const gm} -40 -15 0 0 0.25 0.25 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -40 62 0 0 0.15 0.15 {}
