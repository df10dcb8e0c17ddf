* Sulwick rangeswitch: 14 to 34 dB at idle, settle, then the pattern at 20 mV peak
* The change moves out by a multiple of the offsets until settle clears it.
.param vgpk=0.020 ramp0=1 pre_on=0 tpre=10u twatch=26u tstep=4n
* 34 dB at 5 us, settle from 5.1 us for 20 us
vrange range_src 0 pwl(0 0 5u 0 5.01u {vdd})
vsettle settle_src 0 pwl(0 0 5.1u 0 5.11u {vdd} 25.1u {vdd} 25.11u 0)
.include decode.inc
.end
