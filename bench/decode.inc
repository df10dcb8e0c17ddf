* Body of the decode benches (decode34, decode14, powerup, settle_on, nosettle, rangeswitch): the
* whole chain receives the pattern.
*
* The deck sets: vgpk (carrier amplitude at the detector gate, V peak), ramp0 (1: start from .op; 0:
* supplies ramp from 0 V, transient with uic), pre_on and tpre (1: a carrier burst already on at t = 0
* that stops at tpre, before the pattern; 0: none) and twatch (from when dout is judged); and it drives
* the host's range and settle lines itself (sources vrange and vsettle on range_src and settle_src).
* Record: settle pulse in the idle time, then 11110000 at 20 kb/s from t0 = 50 us with 100 ns carrier
* edges, then 25 us of idle: 475 us. The post script (python3 -m sulwick.decode) reads decode.par and
* decode.txt and prints errors and eye_mv.

.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

venv env 0 pwl(0 {pre_on} {tpre} {pre_on} {tpre+0.1u} 0 50u 0 50.1u 1 250u 1 250.1u 0)
* constants that the control section reads back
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
* (vectors live in their analysis' plot: keep the constants as variables)
set target = "$&target"
set uicflag = "$&fl"
set tw = "$&twv"
* the L-match, DC block and gate network are linear: find their gain at 10 MHz and set the generator
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain
set ampv = "$&ampv"
alter vamp dc = $ampv
* carrier at 10 MHz: 4 ns steps (25 a period). The AC gain above is found at the t = 0 operating point
* (unpowered with uic; with the detector gate held off rfin while settle is high), so a first run up
* to the first bit's middle measures the gate amplitude and the generator is scaled before the record.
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
echo "pattern=11110000 vdd=$&vddend t0=50e-6 tbit=50e-6 twatch=$tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(dout) v(out) v(vth) v(env) v(xdut.vdet)
.endc
