* Sulwick pga_hd: PGA harmonics and the DC path's middle node and gate at 0.2 and 0.6 Vpp out, 5 kHz, 14 dB; rails in 34 dB
.param amp=0 sset=1 rng=1
.include pga_alone.inc
vrange range_src 0 {vdd*rng}
vsettle settle_src 0 pwl(0 {vdd*sset} 20u {vdd*sset} 20.01u 0)
vsig sig 0 dc 0.45 ac 1 sin(0.45 {amp} 5k 25u)
rdet sig vdet 36k
cdet vdet 0 2p

.control
save v(out) v(vcm) v(xpga.pm) v(xpga.gb)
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
alterparam rng = 0
alterparam amp = 0
alterparam sset = 0
reset
ac lin 1 5k 5k
let g = mag(v(out))
let a_lo = 0.1 / g
let a_hi = 0.3 / g
set a_lo = "$&a_lo"
set a_hi = "$&a_hi"
alterparam sset = 1
echo "vin_lo_pk_v = $a_lo"
echo "vin_hi_pk_v = $a_hi"
alterparam amp = $a_lo
reset
tran 48.828125n 1.225m 0 48.828125n
wrdata hd_lo.txt v(out) v(vcm) v(xpga.pm) v(xpga.gb)
alterparam amp = $a_hi
reset
tran 48.828125n 1.225m 0 48.828125n
wrdata hd_hi.txt v(out) v(vcm) v(xpga.pm) v(xpga.gb)
.endc
.end
