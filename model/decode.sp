* Sulwick model: whole chain at baseband, settle, optional traffic or burst, then the pattern 11110000
.param vdd=1.8 rng=1 vgpk=0.02 ttraffic=0 burst=0 tgap=2m tstart=0 tstop=0.5m tstep=0.5u
.include sulwick_fit.spice
.control
pre_osdi sulwick.osdi
.endc

vvcm vcm_lad 0 0.45
rvcm vcm_lad vcm 20k
vvth vth_lad 0 0.430
rvth vth_lad vth 20k
vrange range 0 {vdd*rng}
vsettle settle 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)

* envelope at the gate, V peak
* traffic: alternating bits from 50 us to ttraffic
* burst: 300 us from 50 us
* pattern: four ones from tpat
.param tburst={burst > 0 ? 350u + tgap : 0}
.param tpat={max(50u, max(ttraffic + 50u, tburst))}
benv env 0 v = {vgpk} * ((time >= 50u && time < {ttraffic}) ? 1 - (floor(time/50u) - 2*floor(time/100u)) : 0)
+ + {burst} * ((time >= 50u && time < 350u) ? 1 : 0)
+ + {vgpk} * ((time >= {tpat} && time < {tpat + 200u}) ? 1 : 0)
vtpat tp 0 {tpat}
rtpat tp 0 1meg

ndet env vcm settle vdet envdet_bb
npga vdet vcm range settle dout out pga_fit
ncmp out vth dout cmp_fit
cload out 0 1p
cdout dout 0 10f

* pA currents in the DC path
.option abstol=1e-15 gmin=1e-15
.tran {tstep} {tstop} {tstart} {tstep}

.control
save v(dout) v(out) v(vth) v(env) v(vcm) v(tp)
run
set wr_singlescale
set wr_vecnames
wrdata decode.txt v(dout) v(out) v(vth) v(env) v(vcm)
.endc
.end
