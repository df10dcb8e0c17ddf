* Sulwick decode34: whole chain, pattern at 20 kb/s, 20 mV peak at the detector gate, 34 dB range
.param vgpk=0.020 range_v=1 ramp0=1 tsettle=20u pre_on=0 tpre=10u twatch=21u
.include decode.inc
.end
