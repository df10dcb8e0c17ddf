* Sulwick carrier75: 2 ms of 75 % ones (1110), then the pattern, 20 mV peak, 34 dB range, with the carrier resolved
* tstep: 4 ns, 25 points a carrier period (make resolution halves it)
.param vgpk=0.020 ramp0=1 twatch=21u tstep=4n
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
.include carrier.inc
.end
