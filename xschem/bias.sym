v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=en dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=nb1 dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=nb2 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=pb1 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=pb2 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=zb dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=bias_ok dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=vss dir=inout}
L 4 -120 -40 -80 -40 {}
T {iref} -75 -46 0 0 0.12 0.12 {}
L 4 -120 -20 -80 -20 {}
T {en} -75 -26 0 0 0.12 0.12 {}
L 4 -120 0 -80 0 {}
T {nb1} -75 -6 0 0 0.12 0.12 {}
L 4 -120 20 -80 20 {}
T {nb2} -75 14 0 0 0.12 0.12 {}
L 4 -120 40 -80 40 {}
T {pb1} -75 34 0 0 0.12 0.12 {}
L 4 120 -40 80 -40 {}
T {pb2} 45 -46 0 0 0.12 0.12 {}
L 4 120 -20 80 -20 {}
T {zb} 45 -26 0 0 0.12 0.12 {}
L 4 120 0 80 0 {}
T {bias_ok} 45 -6 0 0 0.12 0.12 {}
L 4 120 20 80 20 {}
T {vdd} 45 14 0 0 0.12 0.12 {}
L 4 120 40 80 40 {}
T {vss} 45 34 0 0 0.12 0.12 {}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
