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
vts ts 0 {tstep}
rts ts 0 1meg

.control
save v(dout) v(out) v(vth) v(rfin) v(vdd) v(env) v(xdut.vdet) v(tgt) v(flag) v(tw) v(ts)
op
let target = v(tgt)
let fl = v(flag)
let twv = v(tw)
let tsv = v(ts)
let vddv = v(vdd)
* Vectors live in their analysis' plot, so the constants are kept as variables.
set target = "$&target"
set uicflag = "$&fl"
set tw = "$&twv"
set tstep = "$&tsv"
.include rf_level.inc
* record, ramp0 = 0 with uic
if $uicflag < 0.5
  tran $tstep 475u 0 $tstep uic
else
  tran $tstep 475u 0 $tstep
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
