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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=Y dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=X dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=Z dir=out}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {Y} -55 -27 0 0 0.2 0.2 {}
T {X} -55 13 0 0 0.2 0.2 {}
T {Z} 45 -7 0 0 0.2 0.2 {}
T {CCII+} -25 -15 0 0 0.3 0.3 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} -40 62 0 0 0.15 0.15 {}
