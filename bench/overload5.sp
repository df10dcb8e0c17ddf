* Sulwick overload5, run by bench/traffic.sh: 100 mV for 5 ms, then the 20 mV pattern 2 ms after, 34 dB range
.param vgpk=0.020 vburst=0.100 tb=5m ramp0=1
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
