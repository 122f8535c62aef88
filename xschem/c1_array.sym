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
B 5 -122.5 -32.5 -117.5 -27.5 {name=top dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=bot dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=t0 dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=t1 dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=t2 dir=inout}
B 5 117.5 -12.5 122.5 -7.5 {name=t3 dir=inout}
B 5 117.5 7.5 122.5 12.5 {name=vss dir=inout}
L 4 -120 -30 -80 -30 {}
T {top} -75 -36 0 0 0.12 0.12 {}
L 4 -120 -10 -80 -10 {}
T {bot} -75 -16 0 0 0.12 0.12 {}
L 4 -120 10 -80 10 {}
T {t0} -75 4 0 0 0.12 0.12 {}
L 4 -120 30 -80 30 {}
T {t1} -75 24 0 0 0.12 0.12 {}
L 4 120 -30 80 -30 {}
T {t2} 45 -36 0 0 0.12 0.12 {}
L 4 120 -10 80 -10 {}
T {t3} 45 -16 0 0 0.12 0.12 {}
L 4 120 10 80 10 {}
T {vss} 45 4 0 0 0.12 0.12 {}
T {@symname} -30 -70 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
