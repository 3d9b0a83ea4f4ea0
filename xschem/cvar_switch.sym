v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -40 60 40 {}
T {@symname} -55 45 0 0 0.2 0.2 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VIN dir=inout}
T {VIN} 5 -38 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 5 25 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=S dir=in}
T {S} -55 -5 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=PLATE dir=inout}
T {PLATE} 55 -25 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=CAP dir=inout}
T {CAP} 55 -5 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=CREF dir=in}
T {CREF} 55 15 0 1 0.15 0.15 {}
