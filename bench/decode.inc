.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

* carrier before tpre if pre_on, then 11110000 from 50 us
venv env 0 pwl(0 {pre_on} {tpre} {pre_on} {tpre+0.1u} 0 50u 0 50.1u 1 250u 1 250.1u 0)
* constants for the control section
vtgt tgt 0 {vgpk}
rtgt tgt 0 1meg
vflag flag 0 {ramp0}
rflag flag 0 1meg
vtw tw 0 {twatch}
rtw tw 0 1meg

.control
save v(dout) v(out) v(vth) v(rfin) v(vdd) v(env) v(xdut.vdet) v(tgt) v(flag) v(tw)
op
let target = v(tgt)
let fl = v(flag)
let twv = v(tw)
let vddv = v(vdd)
* Vectors live in their analysis' plot, so the constants are kept as variables.
set target = "$&target"
set uicflag = "$&fl"
set tw = "$&twv"
* generator from the network gain at 10 MHz
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain
set ampv = "$&ampv"
alter vamp dc = $ampv
* The AC gain is found at the t = 0 operating point (unpowered with uic, the detector gate held off
* rfin while settle is high), so a first run to the first bit's middle measures the gate amplitude
* and the generator is scaled before the record. 4 ns steps, 25 a carrier period.
if $uicflag < 0.5
  tran 4n 121u 0 4n uic
else
  tran 4n 121u 0 4n
end
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
let ampv = $ampv * $target / ((vgmax - vgmin) / 2)
set ampv = "$&ampv"
alter vamp dc = $ampv
* record, ramp0 = 0 with uic
if $uicflag < 0.5
  tran 4n 475u 0 4n uic
else
  tran 4n 475u 0 4n
end
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
meas tran vddend find v(vdd) at=470u
let vg_pk_mv = (vgmax - vgmin) / 2 * 1000
echo "vg_pk_mv = $&vg_pk_mv"
echo "rf_amp_v = $ampv"
* for sulwick.decode
echo "pattern=11110000 vdd=$&vddend t0=50e-6 tbit=50e-6 twatch=$tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(dout) v(out) v(vth) v(env) v(xdut.vdet)
.endc
