* Sulwick powerup: supplies ramp from 0 V in 10 us, then the pattern at 20 mV peak, 34 dB range
.param vgpk=0.020 ramp0=0 pre_on=0 tpre=10u twatch=31u tstep=4n
* range and settle follow the supply up, settle falls 20 us after the ramp
vrange range_src 0 pwl(0 0 10u {vdd})
vsettle settle_src 0 pwl(0 0 10u {vdd} 30u {vdd} 30.01u 0)
.include decode.inc
.end
