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
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=RF dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=LOP dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=LON dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=IFP dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IFN dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
T {RF} -75 -45 0 0 0.15 0.15 {}
T {LOP} -75 15 0 0 0.15 0.15 {}
T {LON} -75 35 0 0 0.15 0.15 {}
T {IFP} 50 -45 0 0 0.15 0.15 {}
T {IFN} 50 -25 0 0 0.15 0.15 {}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
