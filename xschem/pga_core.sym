v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 137.5 -42.5 142.5 -37.5 {name=vdd dir=inout}
B 5 137.5 -22.5 142.5 -17.5 {name=vss dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vdet dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vcm dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=range dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=settle dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=isnk_amp dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=out dir=out}
B 5 137.5 37.5 142.5 42.5 {name=fb dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=dout dir=in}
L 4 120 -40 140 -40 {}
T {vdd} 115 -46 0 1 0.2 0.2 {}
L 4 120 -20 140 -20 {}
T {vss} 115 -26 0 1 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {vdet} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {vcm} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {range} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {settle} -115 14 0 0 0.2 0.2 {}
L 4 120 0 140 0 {}
T {isnk_amp} 115 -6 0 1 0.2 0.2 {}
L 4 120 20 140 20 {}
T {out} 115 14 0 1 0.2 0.2 {}
L 4 120 40 140 40 {}
T {fb} 115 34 0 1 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {dout} -115 34 0 0 0.2 0.2 {}
P 4 5 -120 -60 120 -60 120 60 -120 60 -120 -60 {}
T {@symname} -40 -80 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
T {switched 34/14 dB capacitive PGA} -115 90 0 0 0.15 0.15 {}
