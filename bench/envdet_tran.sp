Sulwick envdet_tran: the envelope detector with its bias block, loaded by the PGA

.param a20=0.02 a100=0.1

vdd vdd 0 {vdd}
* reference, sunk to vss
iref ibias 0 2u
xbias vdd 0 ibias isrc_rep isnk_rep isnk_det isnk_amp isnk_cmp bias

xdet vdd 0 rfin vcm 0 isrc_rep isnk_rep isnk_det vdet envdet

* vcm through 20 kOhm
vvcm vcm_src 0 0.45
rvcm vcm_src vcm 20k
* The PGA itself loads vdet in the 34 dB range. At 10 MHz its summing node is no AC ground, so an
* ideal 5.5 pF load reads the conversion about 25 % high.
xpga vdd 0 vdet vcm range 0 isnk_amp out out dout pga_core
xcmp vdd 0 out vth isnk_cmp dout comparator
vrange range 0 {vdd}
vvth vth_src 0 0.430
rvth vth_src vth 20k
cload out 0 1p
cdout dout 0 10f

* 10 MHz carrier, 20 mV then 100 mV at the gate, 100 ns edges
venv env 0 pwl(0 0 5u 0 5.1u {a20} 15u {a20} 15.1u 0 20u 0 20.1u {a100} 30u {a100} 30.1u 0)
brf src1 0 v = v(env)*sin(2*3.14159265358979*10e6*time)
vac src src1 dc 0 ac 1
rs src a 50
cdc a rfin 10p

.control
* source amplitudes for 20 and 100 mV at the gate
ac lin 1 10meg 10meg
let h = mag(v(rfin))
let a20v = 0.02/h
let a100v = 0.1/h
* rfin's capacitance from the 10 pF divider
let cin_rfin_ff = 10e-12*(1/h - 1)*1e15
echo "cin_rfin_ff = $&cin_rfin_ff"
alterparam a20 = $&a20v
alterparam a100 = $&a100v
reset

* rest, conversion and gate amplitude of each burst
tran 1n 34u 0 2n
meas tran vdet0 avg v(vdet) from=4u to=5u
meas tran vcm0 avg v(vcm) from=4u to=5u
meas tran vdet20 avg v(vdet) from=14u to=15u
meas tran vdet100 avg v(vdet) from=29u to=30u
meas tran vgmax20 max v(rfin) from=14u to=15u
meas tran vgmin20 min v(rfin) from=14u to=15u
meas tran vgmax100 max v(rfin) from=29u to=30u
meas tran vgmin100 min v(rfin) from=29u to=30u
meas tran vg0 avg v(rfin) from=4u to=5u
let vdet_rest_mv = (vdet0 - vcm0)*1000
let i_vcm_na = (0.45 - vcm0)/20e3*1e9
let dvs20_mv = (vdet20 - vdet0)*1000
let dvs100_mv = (vdet100 - vdet0)*1000
let vg_pk_mv = (vgmax20 - vgmin20)/2*1000
let vg100_pk_mv = (vgmax100 - vgmin100)/2*1000
let vrfin_v = vg0
let base = vdet0
let top = vdet100
echo "vdet_rest_mv = $&vdet_rest_mv"
echo "dvs20_mv = $&dvs20_mv"
echo "dvs100_mv = $&dvs100_mv"
echo "vg_pk_mv = $&vg_pk_mv"
echo "vg100_pk_mv = $&vg100_pk_mv"
echo "i_vcm_na = $&i_vcm_na"
echo "vrfin_v = $&vrfin_v"

* Envelope fall after the 100 mV burst, 90 % to 10 % of vdet's mean over one carrier period. The mean
* falls monotonically, so each crossing time is the count of samples above its level from 29.5 us on.
linearize v(vdet)
let x = v(vdet) - tran1.base
let n = length(x)
let nw = 100
let cum = avg(x)*(vector(n) + 1)
let ma = (cum[nw, n-1] - cum[0, n-1-nw])/nw
let i0 = 29500 - nw
let i1 = 33900 - nw
let seg = ma[i0, i1]
let dlt = tran1.top - tran1.base
let n90 = mean(seg gt 0.9*dlt)*length(seg)
let n10 = mean(seg gt 0.1*dlt)*length(seg)
let t_fall_us = (n10 - n90)*1e-3
echo "t_fall_us = $&t_fall_us"
.endc
.end
