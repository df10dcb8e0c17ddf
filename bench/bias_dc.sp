characterization scratch
vdd vdd 0 {vdd}
.param ad1=0
* nMOS mirror pairs: diode at 1uA, output held at 0.5 V
i1 vdd g1 1u
x1a g1 g1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vo1 o1 0 dc 0.8
x1b o1 g1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
i2 vdd g2 1u
x2a g2 g2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.3 as=2.3 pd=16 ps=16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vo2 o2 0 dc 0.8
x2b o2 g2 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.3 as=2.3 pd=16 ps=16 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
i3 g3 0 1u
x3a g3 g3 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vo3 o3 vdd dc -0.8
x3b o3 g3 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
i4 g4 0 1u
x4a g4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vo4 o4 vdd dc -0.8
x4b o4 g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=16 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
i5 vdd g5 1u
x5a g5 g5 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vo5 o5 0 dc 0.8
x5b o5 g5 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=4.6 as=4.6 pd=32 ps=32 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.control
op
let d=(-i(vo1)-1u)/1u*100
echo "n16_4_pct = $&d"
let d=(-i(vo2)-1u)/1u*100
echo "n8_8_pct = $&d"
let d=(i(vo3)-1u)/1u*100
echo "p16_4_pct = $&d"
let d=(i(vo4)-1u)/1u*100
echo "plvt16_4_pct = $&d"
let d=(-i(vo5)-1u)/1u*100
echo "nlvt40_1_pct = $&d"
let a=v(vdd)-v(g4)
echo "vsg_plvt = $&a"
.endc
.end
