* Sulwick pga_ac: closed-loop gain and loop gain of the PGA core alone
vdd vdd 0 {vdd}
vss vss 0 0
* bias block's sink
ibias isnk vss 2u
* vcm through 20 kOhm
vcms vcm_src 0 0.45
rcm vcm_src vcm 20k
* the detector, 20 kOhm and C_det
vsig det_src 0 dc 0.45 ac 0 sin(0.45 0 5k)
rdet det_src vdet 20k
cdet vdet 0 2p
* CMOS-level range and settle
vrange range 0 {vdd}
vsettle settle 0 0
* dout low: the hold stays off, the loop as in the chain between data edges
xdut vdd vss vdet vcm range settle isnk out fb vss pga_core
* loop-gain injection at the follower's low impedance
vbrk fb out dc 0 ac 0
* 1 pF and the comparator
cload out 0 1p
ccmp out 0 0.3p
.control
save v(out) v(vdet) v(vcm) v(fb) v(vdd)
op
let vddv = v(vdd)
set vddv = "$&vddv"
* rest offset
let vout_rest_mv = (v(out) - v(vcm))*1000
echo "vout_rest_mv = $&vout_rest_mv"
foreach tag 34 14
  if $tag = 34
    alter vrange dc = $vddv
    alter @vsig[sin] = [ 0.45 0.5e-3 5e3 ]
  else
    alter vrange dc = 0
    alter @vsig[sin] = [ 0.45 4e-3 5e3 ]
  end
  * The gain comes from a small tone, 2 periods to settle and 4 recorded, 200 points a period.
  * The .ac gain at 5 kHz moves by up to 1 dB with gmin at ff_hot, because the pseudo-resistor's
  * pA middle node is linearised at zero bias.
  tran 1u 1.2m 0 1u
  let wsin = sin(2*pi*5e3*time)
  let wcos = cos(2*pi*5e3*time)
  let os = (v(out) - v(vcm)) * wsin
  let oc = (v(out) - v(vcm)) * wcos
  let is = (v(vdet) - v(vcm)) * wsin
  let ic = (v(vdet) - v(vcm)) * wcos
  meas tran aos integ os from=0.4m to=1.2m
  meas tran aoc integ oc from=0.4m to=1.2m
  meas tran ais integ is from=0.4m to=1.2m
  meas tran aic integ ic from=0.4m to=1.2m
  let gain = sqrt((aos^2 + aoc^2) / (ais^2 + aic^2))
  let gdb = 20 * log10(gain)
  echo "gain{$tag}_db = $&gdb"
  * loop gain
  alter @vsig[sin] = [ 0.45 0 5e3 ]
  alter @vbrk[acmag] = 1
  op
  ac dec 40 10 100meg
  let t = -v(out)/v(fb)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac t_lf find tdb at=100
  meas ac f_c when tdb=0 fall=1
  meas ac ph find tph when tdb=0 fall=1
  let pm = 180 + ph
  let f_c_khz = f_c/1e3
  echo "pm{$tag}_deg = $&pm"
  echo "t_lf{$tag}_db = $&t_lf"
  echo "f_c{$tag}_khz = $&f_c_khz"
  alter @vbrk[acmag] = 0
end
.endc
.end
