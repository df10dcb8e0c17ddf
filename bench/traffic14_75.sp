* Sulwick traffic14_75, run by bench/traffic.sh: 300 ms of 75 % ones (1110), then the pattern at 70 mV peak, 14 dB range
.param vgpk=0.070 ttraffic=300m ramp0=1 period=4 ones=3
vrange range_src 0 0
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
