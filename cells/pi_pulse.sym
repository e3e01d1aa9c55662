v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
T {@symname} -60 115 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=wclk dir=inout}
L 4 -100 10 -80 10 {}
T {wclk} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=write dir=inout}
L 4 -100 30 -80 30 {}
T {write} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=write_b dir=inout}
L 4 -100 50 -80 50 {}
T {write_b} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dvdd dir=inout}
L 4 -100 70 -80 70 {}
T {dvdd} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=dvss dir=inout}
L 4 -100 90 -80 90 {}
T {dvss} -75 84 0 0 0.2 0.2 {}
