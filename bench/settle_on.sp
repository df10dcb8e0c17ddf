* Sulwick settle_on: the host pulses settle (20 us) while a 20 mV carrier happens to be on; the carrier
* stops at 40 us, then the pattern at 20 mV peak in the 34 dB range. A baseline stored with the carrier
* on would blind the receiver to the ones that follow.
.param vgpk=0.020 range_v=1 ramp0=1 tsettle=20u pre_on=1 tpre=40u twatch=45u
.include decode.inc
.end
