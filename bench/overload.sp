* Sulwick overload: 100 mV for 300 us, then the 20 mV pattern 2 ms after, 34 dB range
* tstep: 4 ns, 25 points a carrier period (make resolution halves it)
.param ramp0=1 vgpk=0.020 burst=5 tstep=4n
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
* burst x vgpk from 50 to 350 us, then 11110000 from 2.35 ms
venv env 0 pwl(0 0 50u 0 50.1u {burst} 350u {burst} 350.1u 0 2.35m 0 2.3501m 1 2.55m 1 2.5501m 0)
* constants for the control section
vtgt tgt 0 {vgpk*burst}
rtgt tgt 0 1meg
vbst bst 0 {burst}
rbst bst 0 1meg
vts ts 0 {tstep}
rts ts 0 1meg

.control
save v(dout) v(out) v(vth) v(vcm) v(rfin) v(vdd) v(tgt) v(bst) v(ts)
op
let target = v(tgt)
set target = "$&target"
let bst = v(bst)
set bst = "$&bst"
let tsv = v(ts)
set tstep = "$&tsv"
* generator from the network gain, then one correction from the burst
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain / $bst
set ampv = "$&ampv"
alter vamp dc = $ampv
tran $tstep 161u 0 $tstep
meas tran vgmax max v(rfin) from=150u to=160u
meas tran vgmin min v(rfin) from=150u to=160u
let ampv = $ampv * $target / ((vgmax - vgmin) / 2)
set ampv = "$&ampv"
alter vamp dc = $ampv
* record
tran $tstep 2.775m 0 $tstep
meas tran bmax max v(rfin) from=150u to=160u
meas tran bmin min v(rfin) from=150u to=160u
meas tran vgmax max v(rfin) from=2.36m to=2.37m
meas tran vgmin min v(rfin) from=2.36m to=2.37m
let vg_burst_mv = (bmax - bmin) / 2 * 1000
let vg_pk_mv = (vgmax - vgmin) / 2 * 1000
echo "vg_burst_mv = $&vg_burst_mv"
echo "vg_pk_mv = $&vg_pk_mv"
* recovery of out 0.5, 1 and 2 ms after the burst
meas tran o05 avg v(out) from=0.84m to=0.85m
meas tran o1 avg v(out) from=1.34m to=1.35m
meas tran o2 avg v(out) from=2.33m to=2.34m
meas tran vcme avg v(vcm) from=2.33m to=2.34m
meas tran omin min v(out) from=100u to=340u
let rec05_mv = (o05 - vcme) * 1000
let rec1_mv = (o1 - vcme) * 1000
let rec2_mv = (o2 - vcme) * 1000
let out_burst_v = omin
echo "rec05_mv = $&rec05_mv"
echo "rec1_mv = $&rec1_mv"
echo "rec2_mv = $&rec2_mv"
echo "out_burst_v = $&out_burst_v"
* decode record
meas tran vddend find v(vdd) at=2.77m
echo "pattern=11110000 vdd=$&vddend t0=2.35e-3 tbit=50e-6 twatch=370e-6 one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
linearize v(dout) v(out) v(vth)
wrdata decode.txt v(dout) v(out) v(vth)
.endc
.end
