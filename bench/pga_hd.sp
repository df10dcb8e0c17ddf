* Sulwick pga_hd: PGA harmonics at 0.2 and 0.3 Vpp out, 5 kHz, 14 dB, at the steady baseline; rails in 34 dB
.param amp=0 sset=1 rng=1 doff=0
.include pga_alone.inc
vrange range_src 0 {vdd*rng}
* vdet is offset by doff while settle is high, and out then sits 5 doff away (as in bench/thd.sp)
vsettle settle_src 0 pwl(0 {vdd*sset} 20u {vdd*sset} 20.01u 0)
vsig sig0 0 dc 0.45 ac 1 sin(0.45 {amp} 5k 25u)
voff sig sig0 pwl(0 {doff} 22u {doff} 23u 0)
rdet sig vdet 36k
cdet vdet 0 2p

.control
save v(out) v(vcm)
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9

* RAILS
* 34 dB, a 30 mV tone at vdet: 1.5 V peak asked of out
alterparam amp = 0.03
reset
tran 0.5u 0.625m 0 0.5u
meas tran omax max v(out) from=0.225m to=0.625m
meas tran omin min v(out) from=0.225m to=0.625m
echo "rail_hi_v = $&omax"
echo "rail_lo_v = $&omin"

* HARMONICS
* 0.5 Vpp already nears the low rail at its steady baseline (130 mV below vcm at tt): HD3 -77 dBc
* against -91 dBc at 0.4 Vpp
alterparam rng = 0
alterparam amp = 0
alterparam sset = 0
reset
ac lin 1 5k 5k
let g = mag(v(out))
let a_lo = 0.1 / g
let a_hi = 0.15 / g
set a_lo = "$&a_lo"
set a_hi = "$&a_hi"
alterparam sset = 1
echo "vin_lo_pk_v = $a_lo"
echo "vin_hi_pk_v = $a_hi"
foreach k 1 2
  if $k = 1
    set amp = $a_lo
  else
    set amp = $a_hi
  end
  alterparam amp = $amp
  * doff at which the period means stop moving, found as bench/thd.sp finds it
  set d0 = 0
  set d1 = -0.016
  set r0 = 0
  set r1 = 0
  set dnext = 0
  foreach step 0 1 2 3
    if $step = 0
      set dnow = $d0
    end
    if $step = 1
      set dnow = $d1
    end
    if $step > 1
      set dnow = $dnext
    end
    alterparam doff = $dnow
    reset
    tran 0.78125u 1.425m 0 0.78125u
    meas tran p2 avg v(out) from=0.425m to=0.625m
    meas tran p6 avg v(out) from=1.225m to=1.425m
    let drift = (p6 - p2) / 4
    if $step = 0
      set r0 = "$&drift"
    end
    if $step = 1
      set r1 = "$&drift"
    end
    if $step > 1
      set d0 = $d1
      set r0 = $r1
      set d1 = $dnow
      set r1 = "$&drift"
    end
    if $step > 0
      let dn = $d1 - $r1 * ($d1 - $d0) / ($r1 - $r0)
      set dnext = "$&dn"
    end
  end
  * record on the grid of sulwick.thd's DFT
  alterparam doff = $dnext
  reset
  tran 48.828125n 2.025m 0 48.828125n
  meas tran bl avg v(out) from=1.225m to=2.025m
  meas tran vc avg v(vcm) from=1.225m to=2.025m
  let baseline_mv = (bl - vc) * 1000
  if $k = 1
    echo "baseline_lo_mv = $&baseline_mv"
    wrdata hd_lo.txt v(out) v(vcm)
  else
    echo "baseline_hi_mv = $&baseline_mv"
    wrdata hd_hi.txt v(out) v(vcm)
  end
end
echo "f0=5000 periods=4 settle_periods=6" > hd.par
.endc
.end
