.include pga_alone.inc

* The detector as its Thevenin equivalent, behind 36 kOhm (n Ut / 1 uA) with C_det, its DC step
* measured in the whole chain at the same corner: convb through the burst from 50 us to 50 us + tb,
* then conv through the pattern 2 ms after the burst. The carrier's ripple on vdet is left out.
* pwl sources, so that each edge is a breakpoint
vburst burst 0 pwl(0 0 50u 0 {50u + 1n} 1 {50u + tb - 1n} 1 {50u + tb} 0)
vpat pat 0 pwl(0 0 {2.05m + tb} 0 {2.05m + tb + 1n} 1 {2.25m + tb - 1n} 1 {2.25m + tb} 0)
bsig sig 0 v = 0.45 + {convb} * v(burst) + {conv} * v(pat)
rdet sig vdet 36k
cdet vdet 0 2p
* constant for the control section
vtb tbv 0 {tb}
rtb tbv 0 1meg

.control
save v(out) v(dout) v(vth) v(vcm) v(vdd) v(tbv)
op
let tbv = v(tbv)
set tb = "$&tbv"
let te = 50e-6 + $tb
set te = "$&te"
let tstop = $te + 2.425e-3
set tstop = "$&tstop"
* steps of at most 2 us between edges
tran 0.5u $tstop 0 2u
* recovery of out 0.5, 1 and 2 ms after the burst
let a05 = $te + 0.49e-3
let b05 = $te + 0.5e-3
let a1 = $te + 0.99e-3
let b1 = $te + 1e-3
let a2 = $te + 1.98e-3
let b2 = $te + 1.99e-3
let tbe = $te - 10e-6
meas tran o05 avg v(out) from=$&a05 to=$&b05
meas tran o1 avg v(out) from=$&a1 to=$&b1
meas tran o2 avg v(out) from=$&a2 to=$&b2
meas tran vcme avg v(vcm) from=$&a2 to=$&b2
meas tran omin min v(out) from=100u to=$&tbe
let rec05_mv = (o05 - vcme) * 1000
let rec1_mv = (o1 - vcme) * 1000
let rec2_mv = (o2 - vcme) * 1000
let out_burst_v = omin
echo "rec05_mv = $&rec05_mv"
echo "rec1_mv = $&rec1_mv"
echo "rec2_mv = $&rec2_mv"
echo "out_burst_v = $&out_burst_v"
* for sulwick.decode
let tend = $tstop - 5e-6
let t0 = $te + 2e-3
let tw = $te + 20e-6
meas tran vddend find v(vdd) at=$&tend
echo "pattern=11110000 vdd=$&vddend t0=$&t0 tbit=50e-6 twatch=$&tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
linearize v(dout) v(out) v(vth)
wrdata decode.txt v(dout) v(out) v(vth)
.endc
