v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=vdd dir=inout}
L 4 -90 -60 -70 -60 {}
T {vdd} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vss dir=inout}
L 4 -90 -40 -70 -40 {}
T {vss} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=rfin dir=in}
L 4 -90 -20 -70 -20 {}
T {rfin} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vcm dir=in}
L 4 -90 0 -70 0 {}
T {vcm} -65 -6 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=settle dir=in}
T {settle} 65 -46 0 1 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=isrc_rep dir=in}
L 4 -90 20 -70 20 {}
T {isrc_rep} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=isnk_rep dir=in}
L 4 -90 40 -70 40 {}
T {isnk_rep} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=isnk_det dir=in}
L 4 -90 60 -70 60 {}
T {isnk_det} -65 54 0 0 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=vdet dir=out}
L 4 70 -60 90 -60 {}
T {vdet} 65 -66 0 1 0.2 0.2 {}
T {@symname} -70 -120 0 0 0.25 0.25 {}
T {@name} -70 -100 0 0 0.2 0.2 {}
T {envelope detector with replica} -70 85 0 0 0.15 0.15 {}
