* Sulwick nosettle: the pattern at 20 mV peak in the 34 dB range straight from the DC operating point,
* with no settle pulse: the PGA output rests where leakage times the pseudo-resistance puts it, as after
* hours of idling (review case: leakage offset at every corner).
.param vgpk=0.020 ramp0=1 pre_on=0 tpre=10u twatch=1u
vrange range_src 0 {vdd}
vsettle settle_src 0 0
.include decode.inc
.end
