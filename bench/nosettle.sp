* Sulwick nosettle: the pattern at 20 mV peak, 34 dB range, from the DC operating point
* With no settle pulse, out starts where leakage times the pseudo-resistance puts it,
* as after hours of idling.
.param vgpk=0.020 ramp0=1 pre_on=0 tpre=10u twatch=1u tstep=4n
vrange range_src 0 {vdd}
vsettle settle_src 0 0
.include decode.inc
.end
