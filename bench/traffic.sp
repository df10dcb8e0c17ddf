* Sulwick traffic: 20 ms of balanced data (1010... at 20 kb/s) before the wake-up pattern, 34 dB range,
* 20 mV peak. The AC-coupled PGA's baseline drifts toward the data's mean (review case: sustained
* data against a fixed threshold). 20 ms of a 10 MHz carrier is beyond a transistor run, so the
* detector enters as its baseband Thevenin equivalent: its conversion at 20 mV peak (1.64 mV at ff_hot,
* the worst corner for it, from envdet_tran, schematic), its output resistance at rest (n*Ut/1 uA,
* 36 kOhm) and C_det (2 pF). The row holds at ff_hot, where f_hp is highest.
* Record: settle 0 to 20 us, traffic from 50 us to 20 ms, idle, then 11110000 from t0 = 20.05 ms.
.param dvs=1.64m
.include pga_alone.inc
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
bsig sig 0 v = 0.45 + dvs * (time < 50u ? 0 : (time < 20m ? 1 - (floor(time/50u) - 2*floor(time/100u)) : ((time >= 20.05m && time < 20.25m) ? 1 : 0)))
rdet sig vdet 36k
cdet vdet 0 2p
.control
save v(dout) v(out) v(vth) v(vdd)
tran 0.2u 20.475m 0 0.2u
meas tran vddend find v(vdd) at=20.47m
echo "pattern=11110000 vdd=$&vddend t0=20.05e-3 tbit=50e-6 twatch=20.02e-3 one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
linearize v(dout) v(out) v(vth)
wrdata decode.txt v(dout) v(out) v(vth)
.endc
.end
