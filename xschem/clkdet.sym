v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=clk dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=pb1 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=clk_ok dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=vdd dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
L 4 -120 -20 -80 -20 {}
T {clk} -75 -26 0 0 0.12 0.12 {}
L 4 -120 0 -80 0 {}
T {en} -75 -6 0 0 0.12 0.12 {}
L 4 -120 20 -80 20 {}
T {pb1} -75 14 0 0 0.12 0.12 {}
L 4 120 -20 80 -20 {}
T {clk_ok} 35 -26 0 0 0.12 0.12 {}
L 4 120 0 80 0 {}
T {vdd} 45 -6 0 0 0.12 0.12 {}
L 4 120 20 80 20 {}
T {vss} 45 14 0 0 0.12 0.12 {}
T {@symname} -30 -60 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
