* Sulwick traffic14_hi, run by bench/traffic.sh: 300 ms of balanced data, then the pattern at 100 mV peak, 14 dB range
.param vgpk=0.100 ttraffic=300m ramp0=1 period=2 ones=1
vrange range_src 0 0
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
