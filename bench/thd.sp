* Sulwick thd: THD of the PGA output at 0.4 Vpp, 5 kHz, 14 dB range, at the baseline's steady state
.param doff=0 sset=0 amp=0
.include pga_alone.inc
vrange range_src 0 0
* A large tone makes the pseudo-resistor's middle node pump charge into the summing node, so the
* baseline settles some 70 to 100 mV below vcm over a second. The settle pulse places it instead:
* vdet is offset by doff while settle is high, and out then sits 5 doff away.
vsettle settle_src 0 pwl(0 {vdd*sset} 20u {vdd*sset} 20.01u 0)
* the detector at rest, n Ut / 1 uA (about 36 kOhm) beside C_det
vsig sig0 0 dc 0.45 ac 1 sin(0.45 {amp} 5k 25u)
voff sig sig0 pwl(0 {doff} 22u {doff} 23u 0)
rdet sig vdet 36k
cdet vdet 0 2p

.control
save v(out) v(vcm)
op
* tone for 0.4 Vpp at out
ac lin 1 5k 5k
let g = mag(v(out))
let a_full = 0.2 / g
set a_full = "$&a_full"
echo "vin_pk_v = $a_full"
* reltol 1e-6 and a step of T/4096 keep solver error out of the THD
option reltol=1e-6 vntol=1e-9
alterparam sset = 1
set wr_singlescale
set wr_vecnames
* full and quarter amplitude
foreach div 1 4
  let amp = $a_full / $div
  set amp = "$&amp"
  alterparam amp = $amp
  * doff at which the period means stop moving: drift a period (periods 2 to 6)
  * at two offsets, then two secant steps on short runs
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
      * secant step, at most 20 mV of doff (100 mV of out) at a time
      let dn = $d1 - $r1 * ($d1 - $d0) / ($r1 - $r0)
      let dlo = $d1 - 0.02
      let dhi = $d1 + 0.02
      if dn < dlo
        let dn = dlo
      end
      if dn > dhi
        let dn = dhi
      end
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
  if $div = 1
    echo "baseline_full_mv = $&baseline_mv"
    wrdata thd_full.txt v(out)
  else
    echo "baseline_quarter_mv = $&baseline_mv"
    wrdata thd_quarter.txt v(out)
  end
end
echo "f0=5000 periods=4 settle_periods=6 pp=0.4" > thd.par
.endc
.end
