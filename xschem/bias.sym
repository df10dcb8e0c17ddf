v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vdd dir=inout}
L 4 -90 -40 -70 -40 {}
T {vdd} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vss dir=inout}
L 4 -90 -20 -70 -20 {}
T {vss} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=ibias dir=in}
L 4 -90 0 -70 0 {}
T {ibias} -65 -6 0 0 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=isrc_rep dir=out}
L 4 70 -40 90 -40 {}
T {isrc_rep} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=isnk_rep dir=out}
L 4 70 -20 90 -20 {}
T {isnk_rep} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=isnk_det dir=out}
L 4 70 0 90 0 {}
T {isnk_det} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=isnk_amp dir=out}
L 4 70 20 90 20 {}
T {isnk_amp} 65 14 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=isnk_cmp dir=out}
L 4 70 40 90 40 {}
T {isnk_cmp} 65 34 0 1 0.2 0.2 {}
T {@symname} -70 -100 0 0 0.25 0.25 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
T {cascoded bias mirrors} -70 65 0 0 0.15 0.15 {}
