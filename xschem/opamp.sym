v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 137.5 -32.5 142.5 -27.5 {name=vdd dir=inout}
B 5 137.5 -12.5 142.5 -7.5 {name=vss dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=inp dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=inn dir=in}
B 5 137.5 7.5 142.5 12.5 {name=isnk_amp dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=out dir=out}
L 4 120 -30 140 -30 {}
T {vdd} 115 -36 0 1 0.2 0.2 {}
L 4 120 -10 140 -10 {}
T {vss} 115 -16 0 1 0.2 0.2 {}
L 4 -140 -30 -120 -30 {}
T {inp} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
T {inn} -115 -16 0 0 0.2 0.2 {}
L 4 120 10 140 10 {}
T {isnk_amp} 115 4 0 1 0.2 0.2 {}
L 4 120 30 140 30 {}
T {out} 115 24 0 1 0.2 0.2 {}
P 4 5 -120 -50 120 -50 120 50 -120 50 -120 -50 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
T {two-stage Miller op-amp, tracking triode Rz} -115 80 0 0 0.15 0.15 {}
