* Sulwick decode14: whole chain, pattern at 20 kb/s, 100 mV peak at the detector gate, 14 dB range
.param vgpk=0.100 range_v=0 ramp0=1 tsettle=20u pre_on=0 tpre=10u twatch=21u
.include decode.inc
.end
