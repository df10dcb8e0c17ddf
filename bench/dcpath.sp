* Sulwick dcpath: recovery of the PGA output through the summing node's DC path, 14 dB range, from +-0.15 V
.param doff=0
.include pga_alone.inc
* The 14 dB range shows the path as drawn: in the 34 dB range the sn half's gate follows out and the
* hold clamps pm, which the model draws on top of the channels fitted here.
vrange range_src 0 0
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vsig sig 0 pwl(0 {0.45+doff} 22u {0.45+doff} 23u 0.45)
rdet sig vdet 36k
cdet vdet 0 2p

.control
save v(out) v(vcm)
set wr_singlescale
set wr_vecnames

* out sits 5 doff above vcm once the offset goes
alterparam doff = 0.03
reset
tran 2u 40.025m 0 2u
wrdata dcpath_hi.txt v(out) v(vcm)
meas tran hi_end find v(out) at=40m
meas tran vcm_hi find v(vcm) at=40m
let out_hi_end_mv = (hi_end - vcm_hi) * 1000
echo "out_hi_end_mv = $&out_hi_end_mv"
alterparam doff = -0.03
reset
tran 2u 40.025m 0 2u
wrdata dcpath_lo.txt v(out) v(vcm)
meas tran lo_end find v(out) at=40m
meas tran vcm_lo find v(vcm) at=40m
let out_lo_end_mv = (lo_end - vcm_lo) * 1000
echo "out_lo_end_mv = $&out_lo_end_mv"
.endc
.end
