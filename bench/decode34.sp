* Sulwick decode34: the pattern at 20 mV peak, 34 dB range
.param vgpk=0.020 ramp0=1 pre_on=0 tpre=10u twatch=21u tstep=4n
* 34 dB range, settle to 20 us
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
.include decode.inc
.end
