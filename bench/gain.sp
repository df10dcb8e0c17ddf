* Sulwick gain: closed-loop gain of the chain at 5 kHz in each range
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
save v(out) v(vcm) v(xdut.vdet) v(vdd) v(xdut.xpga.xamp_tail)
op
* op-amp tail headroom
let tail_vsd_v = v(vdd) - v(xdut.xpga.xamp_tail)
let vddv = v(vdd)
set vddv = "$&vddv"
echo "tail_vsd_v = $&tail_vsd_v"
* 34 dB range, then 14 dB
foreach tag 34 14
  if $tag = 34
    alter vrange dc = $vddv
  else
    alter vrange dc = 0
  end
  if $tag = 34
    alter @vrfac[sin] = [ 0 20e-3 5e3 ]
  else
    alter @vrfac[sin] = [ 0 160e-3 5e3 ]
  end
  * A small-tone transient, because the .ac gain at 5 kHz moves with gmin. The tone at rfin also
  * reaches the vcm pin through R_b and M_R, so the gain is taken as (out - vcm) / (vdet - vcm).
  tran 1u 1.2m 0 1u
  let wsin = sin(2*pi*5e3*time)
  let wcos = cos(2*pi*5e3*time)
  let os = (v(out) - v(vcm)) * wsin
  let oc = (v(out) - v(vcm)) * wcos
  let is = (v(xdut.vdet) - v(vcm)) * wsin
  let ic = (v(xdut.vdet) - v(vcm)) * wcos
  meas tran aos integ os from=0.4m to=1.2m
  meas tran aoc integ oc from=0.4m to=1.2m
  meas tran ais integ is from=0.4m to=1.2m
  meas tran aic integ ic from=0.4m to=1.2m
  let g = 20 * log10(sqrt((aos^2 + aoc^2) / (ais^2 + aic^2)))
  echo "gain{$tag}_db = $&g"
end
.endc
.end
