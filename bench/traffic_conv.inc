.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain
* one 4-bit burst
venv env 0 pwl(0 0 50u 0 50.1u 1 250u 1 250.1u 0)
* constant for the control section
vtgt tgt 0 {vgpk}
rtgt tgt 0 1meg

.control
save v(rfin) v(xdut.vdet) v(tgt)
op
let target = v(tgt)
set target = "$&target"
* generator from the network gain, then one correction from a first burst
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain
set ampv = "$&ampv"
alter vamp dc = $ampv
tran 4n 121u 0 20n
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
let ampv = $ampv * $target / ((vgmax - vgmin) / 2)
set ampv = "$&ampv"
alter vamp dc = $ampv
* conversion: vdet with the carrier on less before
tran 4n 260u 0 20n
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
meas tran von avg v(xdut.vdet) from=200u to=248u
meas tran voff avg v(xdut.vdet) from=30u to=48u
let vg_pk_mv = (vgmax - vgmin) / 2 * 1000
let conv_mv = (von - voff) * 1000
echo "vg_pk_mv = $&vg_pk_mv"
echo "conv_mv = $&conv_mv"
.endc
