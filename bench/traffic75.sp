* Sulwick traffic75, run by bench/traffic.sh: 100 ms of 75 % ones (1110), then the pattern at 20 mV peak, 34 dB range
.param vgpk=0.020 ttraffic=100m ramp0=1 period=4 ones=3
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
