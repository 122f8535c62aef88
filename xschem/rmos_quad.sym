v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=xp dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=xn dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=sp dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=sn dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=dump dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=vcp dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vcn dir=inout}
B 5 117.5 27.5 122.5 32.5 {name=vss dir=inout}
L 4 -120 -30 -80 -30 {}
T {xp} -75 -36 0 0 0.12 0.12 {}
L 4 -120 -10 -80 -10 {}
T {xn} -75 -16 0 0 0.12 0.12 {}
L 4 -120 10 -80 10 {}
T {sp} -75 4 0 0 0.12 0.12 {}
L 4 -120 30 -80 30 {}
T {sn} -75 24 0 0 0.12 0.12 {}
L 4 120 -30 80 -30 {}
T {dump} 45 -36 0 0 0.12 0.12 {}
L 4 120 -10 80 -10 {}
T {vcp} 45 -16 0 0 0.12 0.12 {}
L 4 120 10 80 10 {}
T {vcn} 45 4 0 0 0.12 0.12 {}
L 4 120 30 80 30 {}
T {vss} 45 24 0 0 0.12 0.12 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
