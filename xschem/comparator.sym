v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 -80 60 {}
L 4 -80 -60 80 0 {}
L 4 -80 60 80 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vin dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=vth dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=isnk_cmp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=dout dir=out}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {vin} -75 -37 0 0 0.15 0.15 {}
T {vth} -75 -7 0 0 0.15 0.15 {}
T {isnk_cmp} -75 33 0 0 0.15 0.15 {}
T {dout} 60 -15 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
