* Sulwick powerup: supply, reference, vcm and vth ramp from 0 V in 10 us (uic); settle is held for
* 20 us after the ramp, then the pattern at 20 mV peak in the 34 dB range
.param vgpk=0.020 range_v=1 ramp0=0 tsettle=30u pre_on=0 tpre=10u twatch=31u
.include decode.inc
.end
