.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

* 1110 from 50 us for 40 bits (2 ms), one idle bit, then 11110000 from 2.1 ms; 100 ns carrier edges
vdata data 0 pulse(0 1 50u 100n 100n 149.9u 200u 10)
vpat pat 0 pwl(0 0 2.1m 0 2.1001m 1 2.3m 1 2.3001m 0)
benv env 0 v = v(data) + v(pat)
* constants for the control section
vtgt tgt 0 {vgpk}
rtgt tgt 0 1meg
vtw tw 0 {twatch}
rtw tw 0 1meg
vts ts 0 {tstep}
rts ts 0 1meg

.control
save v(dout) v(out) v(vth) v(rfin) v(vdd) v(tgt) v(tw) v(ts)
op
let target = v(tgt)
let twv = v(tw)
let tsv = v(ts)
set target = "$&target"
set uicflag = 1
set tw = "$&twv"
set tstep = "$&tsv"
.include rf_level.inc
* record: every bit is decoded, the traffic's and the pattern's
tran $tstep 2.525m 0 $tstep
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
meas tran vddend find v(vdd) at=2.52m
let vg_pk_mv = (vgmax - vgmin) / 2 * 1000
echo "vg_pk_mv = $&vg_pk_mv"
echo "rf_amp_v = $ampv"
echo "pattern=1110111011101110111011101110111011101110011110000 vdd=$&vddend t0=50e-6 tbit=50e-6 twatch=$tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(dout) v(out) v(vth)
.endc
