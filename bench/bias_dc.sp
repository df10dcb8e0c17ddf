characterization scratch: composite cascode-bias generators
vdd vdd 0 {vdd}
.param lnt=10 lpt=10
* nMOS: 0.5 uA into MNBD (lvt 5/2) over MNBT (lvt 0.42/lnt)
ib vdd vbnc 0.5u
xbd vbnc vbnc yb 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xbt yb vbnc 0 0 sky130_fd_pr__nfet_01v8_lvt L={lnt} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* pMOS: 0.5 uA out of MPDD (plvt 5/1) under MPDT (plvt 0.42/lpt)
id vbpc 0 0.5u
xdt xd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt L={lpt} W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xdd vbpc vbpc xd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
* unit mains for reference: nfet 20/10 and pfet 20/10 at 1 uA
in vdd gn 1u
xn gn gn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=20 nf=1 ad=5.8 as=5.8 pd=41 ps=41 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
ip gp 0 1u
xp gp gp vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=20 nf=1 ad=5.8 as=5.8 pd=41 ps=41 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.control
foreach l 2 5 10 20 40
alterparam lnt=$l
alterparam lpt=$l
reset
op
let a=v(vdd)-v(xd)
let b=v(vdd)-v(vbpc)
echo "L=$l: yb = $&v(yb) vbnc = $&v(vbnc)  vsd_pt = $&a vsg_pc = $&b"
end
let a=v(vdd)-v(gp)
echo "vgs_nu = $&v(gn) vsg_pu = $&a"
.endc
.end
