v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include spice/blatune.spice
.include build/logic/tune_ctrl.spice
.include build/blatune_leaves.spice"
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vinp dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vinn dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=voutp dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=voutn dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=vcm dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=clk dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=iref dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=trim0 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim1 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=trim2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=trim3 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=ready dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -140 -100 -100 -100 {}
T {vinp} -95 -108 0 0 0.15 0.15 {}
L 4 -140 -80 -100 -80 {}
T {vinn} -95 -88 0 0 0.15 0.15 {}
L 4 -140 -40 -100 -40 {}
T {clk} -95 -48 0 0 0.15 0.15 {}
L 4 -140 -20 -100 -20 {}
T {iref} -95 -28 0 0 0.15 0.15 {}
L 4 -140 0 -100 0 {}
T {en} -95 -8 0 0 0.15 0.15 {}
L 4 -140 40 -100 40 {}
T {trim0} -95 32 0 0 0.15 0.15 {}
L 4 -140 60 -100 60 {}
T {trim1} -95 52 0 0 0.15 0.15 {}
L 4 -140 80 -100 80 {}
T {trim2} -95 72 0 0 0.15 0.15 {}
L 4 -140 100 -100 100 {}
T {trim3} -95 92 0 0 0.15 0.15 {}
L 4 100 -100 140 -100 {}
T {voutp} 95 -108 0 1 0.15 0.15 {}
L 4 100 -80 140 -80 {}
T {voutn} 95 -88 0 1 0.15 0.15 {}
L 4 100 -40 140 -40 {}
T {vcm} 95 -48 0 1 0.15 0.15 {}
L 4 100 0 140 0 {}
T {ready} 95 -8 0 1 0.15 0.15 {}
L 4 0 -160 0 -120 {}
T {vdd} 5 -116 0 0 0.15 0.15 {}
L 4 0 120 0 160 {}
T {vss} 5 100 0 0 0.15 0.15 {}
T {@symname} -45 -10 0 0 0.3 0.3 {}
T {@name} 105 125 0 0 0.2 0.2 {}
