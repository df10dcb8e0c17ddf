* Body of the traffic benches: balanced 1010 data at 20 kb/s for ttraffic, then 11110000.
*
* Two circuits in one deck. The whole chain (xchain, nodes with a trailing 1) measures the detector's
* conversion at the corner with the PGA as its load: one 4-bit carrier burst at the row's amplitude,
* vdet's mean with the carrier on less its mean before. The PGA, comparator and bias block on the host's
* nodes then receive the long record, their detector entering as its Thevenin equivalent: that
* conversion behind 36 kOhm (n Ut / 1 uA at rest) with C_det. A 10 MHz carrier over 100 ms is
* beyond a transistor run; at baseband the PGA's input is a capacitor, so vdet's DC step is the
* equivalent source's. The deck sets vgpk, ttraffic and the range lines.

.include pga_alone.inc
.include rf.inc
.include ../netlist/sulwick.spice

* whole chain for the conversion
xchain vdd 0 rfin vcm1 vth1 ibias1 range settle dout1 out1 out1 sulwick_chain
iref1 ibias1 0 2u
vvcm1 vcm1_lad 0 0.45
rvcm1 vcm1_lad vcm1 20k
vvth1 vth1_lad 0 0.436
rvth1 vth1_lad vth1 20k
cload1 out1 0 1p
cdout1 dout1 0 10f
venv env 0 pwl(0 0 50u 0 50.1u 1 250u 1 250.1u 0)

* detector equivalent: 1010 from 50 us to ttraffic, idle 50 us, then the pattern
vdvs dvs 0 0
rdvs dvs 0 1meg
bsig sig 0 v = 0.45 + v(dvs) * (time < 50u ? 0 : (time < {ttraffic} ? 1 - (floor(time/50u) - 2*floor(time/100u)) : ((time >= {ttraffic + 50u} && time < {ttraffic + 250u}) ? 1 : 0)))
rdet sig vdet 36k
cdet vdet 0 2p

vtgt tgt 0 {vgpk}
rtgt tgt 0 1meg
vtt tt 0 {ttraffic}
rtt tt 0 1meg

.control
save v(out) v(dout) v(vth) v(vcm) v(vdd) v(rfin) v(xchain.vdet) v(tgt) v(tt)
op
let target = v(tgt)
let ttv = v(tt)
set target = "$&target"
set ttv = "$&ttv"
* carrier amplitude at the gate: linear network gain, then one correction from a first burst
ac lin 1 10meg 10meg
let gain = mag(v(rfin))
let ampv = $target / gain
set ampv = "$&ampv"
alter vamp dc = $ampv
tran 4n 121u 0 4n
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
let ampv = $ampv * $target / ((vgmax - vgmin) / 2)
set ampv = "$&ampv"
alter vamp dc = $ampv
tran 4n 260u 0 4n
meas tran vgmax max v(rfin) from=110u to=120u
meas tran vgmin min v(rfin) from=110u to=120u
meas tran von avg v(xchain.vdet) from=200u to=248u
meas tran voff avg v(xchain.vdet) from=30u to=48u
let vg_pk_mv = (vgmax - vgmin) / 2 * 1000
let conv = von - voff
let conv_mv = conv * 1000
echo "vg_pk_mv = $&vg_pk_mv"
echo "conv_mv = $&conv_mv"
set conv = "$&conv"

* long record: the chain idles, the PGA receives the equivalent source
alter vamp dc = 0
alter vdvs dc = $conv
let tstop = $ttv + 0.475e-3
set tstop = "$&tstop"
tran 0.5u $tstop 0 0.5u
let tb1 = $ttv - 5.1e-3
let tb2 = $ttv - 5e-3
let te1 = $ttv - 0.1e-3
let te2 = $ttv
meas tran bfirst avg v(out) from=$&tb1 to=$&tb2
meas tran blast avg v(out) from=$&te1 to=$&te2
meas tran vcmend avg v(vcm) from=$&te1 to=$&te2
let baseline_mv = (blast - vcmend) * 1000
let baseline_drift_mv = (blast - bfirst) * 1000
echo "baseline_mv = $&baseline_mv"
echo "baseline_drift_mv = $&baseline_drift_mv"
let tend = $tstop - 5u
meas tran vddend find v(vdd) at=$&tend
let t0 = $ttv + 50e-6
let tw = $ttv + 20e-6
echo "pattern=11110000 vdd=$&vddend t0=$&t0 tbit=50e-6 twatch=$&tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
linearize v(dout) v(out) v(vth)
wrdata decode.txt v(dout) v(out) v(vth)
.endc
