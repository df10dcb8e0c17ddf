scratch characterisation
vdd vdd 0 {vdd}
vg g 0 0
vd d 0 0.45
* pfet lvt pair device, W=20 L=6 at varied current: sweep vg
xp1 d g s s sky130_fd_pr__pfet_01v8_lvt W=20 L=6 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0.0145 nrs=0.0145
vs s 0 1.2
.control
dc vs 0.8 1.5 0.05
print i(vs)
.endc
.end
