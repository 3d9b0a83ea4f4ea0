v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
T {@symname} -60 85 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VIN dir=inout}
T {VIN} -75 -5 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {VSS} -75 15 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
T {EN} -75 35 0 0 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB_EA dir=out}
T {IB_EA} 75 -5 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IB_CAC dir=out}
T {IB_CAC} 75 15 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IB_DET dir=out}
T {IB_DET} 75 35 0 1 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=BYP dir=in}
T {BYP} -75 55 0 0 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=BYPQ dir=out}
T {BYPQ} 75 55 0 1 0.15 0.15 {}
