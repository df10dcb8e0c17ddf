* Sulwick thd: THD of the PGA output at 0.4 Vpp, 5 kHz, 14 dB range (review R10). The tone enters vdet
* through the detector's output resistance at rest (1/gm of M_D in weak inversion: n*Ut/1 uA, about
* 36 kOhm) beside C_det (2 pF). Fixed step T/4096 with matching maxstep and reltol 1e-6; 6 periods to
* settle, 4 recorded; the run is repeated at a quarter amplitude. Post: python3 -m sulwick.thd.
.include pga_alone.inc
vsettle settle_src 0 0
vrange range_src 0 0
vsig sig 0 dc 0.45 ac 1 sin(0.45 0.02 5k)
rdet sig vdet 36k
cdet vdet 0 2p

.control
save v(out)
op
ac lin 1 5k 5k
let g = mag(v(out))
let a_full = 0.2 / g
let a_quarter = a_full / 4
set a_full = "$&a_full"
set a_quarter = "$&a_quarter"
option reltol=1e-6 vntol=1e-9 abstol=1e-15
alter @vsig[sin] = [ 0.45 $a_full 5k ]
tran 48.828125n 2m 0 48.828125n
set wr_singlescale
set wr_vecnames
wrdata thd_full.txt v(out)
alter @vsig[sin] = [ 0.45 $a_quarter 5k ]
tran 48.828125n 2m 0 48.828125n
wrdata thd_quarter.txt v(out)
echo "f0=5000 periods=4 settle_periods=6" > thd.par
echo "vin_pk_v = $a_full"
.endc
.end
