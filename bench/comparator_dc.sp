* Sulwick comparator_dc: the hysteresis comparator alone

* A ramp reads the trip points late: 0.1 mV/us adds about 1.7 mV to the static hysteresis at tt,
* 0.01 mV/us about 0.4 mV (static 9.0 mV at tt from DC sweeps).
.param v1=0.40 v2=0.44 td=10u tr=4m tf=4m pw=1n per=10m

xdut vdd 0 vin vth isnk_cmp dout comparator
vdd vdd 0 {vdd}
* bias block's sink
ibias isnk_cmp 0 1u
* vth through 20 kOhm
vthr vthsrc 0 0.42
rth vthsrc vth 20k
* vin from the op-amp's follower
vvin vinsrc 0 dc {v1} ac 1 pulse({v1} {v2} {td} {tr} {tf} {pw} {per})
rvin vinsrc vin 100
* CMOS input
cload dout 0 10f

.control
* trip points, triangle at 0.01 mV/us
tran 2u 8.02m 0 2u
let hv = v(vdd)[0] / 2
meas tran vup find v(vin) when v(dout)=$&hv fall=1
meas tran vdn find v(vin) when v(dout)=$&hv rise=1
meas tran vthn avg v(vth) from=10u to=8m
let trip_up_mv = (vup - vthn) * 1000
let trip_dn_mv = (vdn - vthn) * 1000
let hyst_mv = trip_up_mv - trip_dn_mv
let centre_mv = (trip_up_mv + trip_dn_mv) / 2
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "hyst_mv = $&hyst_mv"
echo "centre_mv = $&centre_mv"
let vlo = vdn - 0.010
let vhi = vup + 0.010
let vmid = (vlo + vhi) / 2
set vlo = $&vlo
set vhi = $&vhi
set vmid = $&vmid
* delays, 10 mV past each trip point
alterparam v1 = $vlo
alterparam v2 = $vhi
alterparam td = 20u
alterparam tr = 10n
alterparam tf = 10n
alterparam pw = 20u
alterparam per = 100u
reset
tran 2n 60u 0 20n
let hv = v(vdd)[0] / 2
meas tran tdf trig v(vin) val=$vmid rise=1 targ v(dout) val=$&hv fall=1
meas tran tdr trig v(vin) val=$vmid fall=1 targ v(dout) val=$&hv rise=1
let t_dly_fall_us = tdf * 1e6
let t_dly_rise_us = tdr * 1e6
echo "t_dly_fall_us = $&t_dly_fall_us"
echo "t_dly_rise_us = $&t_dly_rise_us"
* supply current, carrier on at vin 0.25 V
alterparam v1 = 0.25
alterparam v2 = 0.25
reset
tran 0.1u 60u
meas tran ion avg i(vdd) from=40u to=60u
meas tran don find v(dout) at=60u
let i_cmp_on_ua = -ion * 1e6
echo "i_cmp_on_ua = $&i_cmp_on_ua"
echo "dout_on_v = $&don"
* supply current at rest
alterparam v1 = 0.45
alterparam v2 = 0.45
reset
tran 0.1u 60u
meas tran irest avg i(vdd) from=40u to=60u
meas tran drest find v(dout) at=60u
meas tran vtail find v(xdut.tail) at=60u
meas tran vdb find v(xdut.db) at=60u
meas tran visnk find v(isnk_cmp) at=60u
let pair_vsd_v = vtail - vdb
let tail_vsd_v = v(vdd)[0] - vtail
let i_cmp_ua = -irest * 1e6
echo "i_cmp_ua = $&i_cmp_ua"
echo "dout_rest_v = $&drest"
echo "pair_vsd_v = $&pair_vsd_v"
echo "tail_vsd_v = $&tail_vsd_v"
echo "isnk_cmp_v = $&visnk"
* input capacitance at rest, 10 kHz
ac lin 1 10k 10k
let cin_ff = -imag(i(vvin)) / (2 * pi * 10e3) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
