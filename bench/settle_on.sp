* Sulwick settle_on: settle pulsed with a 20 mV carrier on to 40 us, then the pattern, 34 dB range
* A baseline stored with the carrier on would blind the receiver to the ones that follow.
.param vgpk=0.020 ramp0=1 pre_on=1 tpre=40u twatch=48u tstep=4n
vrange range_src 0 {vdd}
vsettle settle_src 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
.include decode.inc
.end
