* comparator_dc: block bench of the hysteresis comparator alone
* isnk_cmp by an ideal 1 uA sink (stands for the bias block's output); vth 0.42 V through 20 kOhm;
* vin through 100 Ohm (the op-amp's follower); dout loaded by 10 fF (a CMOS input).
* Runs: (1) slow triangle 0.40 -> 0.44 -> 0.40 V, 4 ms each way (0.01 mV/us), for the two trip points;
*   a ramp reads the trip points late: 0.1 mV/us adds about 1.7 mV to the static hysteresis at tt,
*   0.01 mV/us about 0.4 mV (static 7.5 mV, from DC sweeps run once by hand);
* (2) a pulse from trip_dn - 10 mV to trip_up + 10 mV (10 ns edges) for both delays;
* (3) a transient at rest (vin 0.45 V) for the current, and one with the carrier on at the low end of the input range (vin 0.25 V);
* (4) AC at 10 kHz at rest: Cin = -Im(i(vvin)) / (2 pi f).

.param v1=0.40 v2=0.44 td=10u tr=4m tf=4m pw=1n per=10m

xdut vdd 0 vin vth isnk_cmp dout comparator
vdd vdd 0 {vdd}
ibias isnk_cmp 0 1u
vthr vthsrc 0 0.42
rth vthsrc vth 20k
vvin vinsrc 0 dc {v1} ac 1 pulse({v1} {v2} {td} {tr} {tf} {pw} {per})
rvin vinsrc vin 100
cload dout 0 10f

.control
* ---- (1) triangle: trip points ----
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
* ---- (2) delays at 10 mV overdrive past each trip point (of the triangle) ----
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
* ---- (3) supply current: at rest, then carrier on ----
alterparam v1 = 0.25
alterparam v2 = 0.25
reset
tran 0.1u 60u
meas tran ion avg i(vdd) from=40u to=60u
meas tran don find v(dout) at=60u
let i_cmp_on_ua = -ion * 1e6
echo "i_cmp_on_ua = $&i_cmp_on_ua"
echo "dout_on_v = $&don"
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
* ---- (4) input capacitance at rest, 10 kHz ----
ac lin 1 10k 10k
let cin_ff = -imag(i(vvin)) / (2 * pi * 10e3) * 1e15
echo "cin_ff = $&cin_ff"
.endc
.end
