* Sulwick decode14_lo: the pattern at 70 mV peak, 14 dB range
.param vgpk=0.070 ramp0=1 pre_on=0 tpre=10u twatch=21u tstep=4n
* 14 dB range, settle to 20 us
vrange range_src 0 0
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
.include decode.inc
.end
