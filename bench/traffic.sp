* Sulwick traffic, run by bench/traffic.sh: 100 ms of balanced data, then the pattern at 20 mV peak, 34 dB range
.param vgpk=0.020 ttraffic=100m ramp0=1 period=2 ones=1
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
