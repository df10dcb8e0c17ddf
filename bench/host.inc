* ramp0 = 0 ramps supply, reference, vcm and vth up from 0 V in 10 us, for uic
vsup vdd 0 pwl(0 {vdd*ramp0} 10u {vdd})
* reference, counted in the supply current
iref ibias 0 pwl(0 {2u*ramp0} 10u 2u)
* vcm and vth: taps of the host's ladder, each through its 20 kOhm source impedance (review R8); one
* threshold for both ranges, 20 mV below vcm (review R4, doc/hold-design-note.md)
vvcm vcm_lad 0 pwl(0 {0.45*ramp0} 10u 0.45)
rvcm vcm_lad vcm 20k
vvth vth_lad 0 pwl(0 {0.430*ramp0} 10u 0.430)
rvth vth_lad vth 20k
* range and settle drivers, 1 kOhm
rrange range_src range 1k
rsettle settle_src settle 1k
* loads
cload out 0 1p
cdout dout 0 10f
