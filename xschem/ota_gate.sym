v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 80 0 {}
L 4 -80 100 80 0 {}
L 4 -120 -40 -80 -40 {}
L 4 -120 40 -80 40 {}
L 4 80 0 120 0 {}
L 4 -40 -120 -40 -80 {}
L 4 -40 80 -40 120 {}
L 4 0 -100 0 -60 {}
L 4 0 60 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=nb1 dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=pb1 dir=inout}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
T {inp} -75 -50 0 0 0.15 0.15 {}
T {inn} -75 30 0 0 0.15 0.15 {}
T {out} 85 -15 0 0 0.15 0.15 {}
T {nb1} 5 80 0 0 0.15 0.15 {}
T {pb1} 5 -95 0 0 0.15 0.15 {}
T {vdd} -35 -115 0 0 0.15 0.15 {}
T {vss} -35 105 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
