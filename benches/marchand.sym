v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist marchand_t1 c=@c z0=@z0 f0=@f0"
template="name=xbal c=0.57735 z0=50 f0=1e9"
spice_sym_def="tcleval(.include [file join [file dirname [abs_sym_path marchand.sym]] marchand.spice])"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=OP dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=ON dir=inout}
T {Marchand I} -35 -10 0 0 0.2 0.2 {}
T {@name} -35 -60 0 0 0.2 0.2 {}
T {c=@c} -35 45 0 0 0.15 0.15 {}
T {IN} -35 -5 0 0 0.12 0.12 {}
T {OP} 20 -25 0 0 0.12 0.12 {}
T {ON} 20 15 0 0 0.12 0.12 {}
