* Sulwick dcpath: recovery of the PGA output through the summing node's DC path, 34 dB range, from +-0.3 V
.param doff=0
.include pga_alone.inc
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vsig sig 0 pwl(0 {0.45+doff} 22u {0.45+doff} 23u 0.45)
rdet sig vdet 36k
cdet vdet 0 2p
* vth pulled to about 30 mV, below out: dout stays low, so the hold of the 34 dB range stays off and
* the recoveries show the DC path free
ivth_low vth 0 20u

.control
save v(out) v(vcm) v(dout)
set wr_singlescale
set wr_vecnames

* out sits 50 doff above vcm once the offset goes
alterparam doff = 0.006
reset
tran 2u 20.025m 0 2u
wrdata dcpath_hi.txt v(out) v(vcm)
meas tran hi_end find v(out) at=20m
meas tran vcm_hi find v(vcm) at=20m
let out_hi_end_mv = (hi_end - vcm_hi) * 1000
echo "out_hi_end_mv = $&out_hi_end_mv"
alterparam doff = -0.006
reset
tran 2u 20.025m 0 2u
wrdata dcpath_lo.txt v(out) v(vcm)
meas tran lo_end find v(out) at=20m
meas tran vcm_lo find v(vcm) at=20m
let out_lo_end_mv = (lo_end - vcm_lo) * 1000
echo "out_lo_end_mv = $&out_lo_end_mv"
meas tran dout_lo_max max v(dout)
echo "dout_lo_max_v = $&dout_lo_max"
.endc
.end
