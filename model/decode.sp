* Sulwick model: whole chain at baseband, settle, optional traffic or burst, then the pattern 11110000
.param vdd=1.8 rng=1 vgpk=0.02 vtraffic=0 ttraffic=0.1m period=2 ones=1 vburst=0 tb=0.3m tpat=50u tstart=0 tstop=0.5m tstep=0.5u tmax=0.5u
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

* envelope at the gate, V peak; pulse and pwl sources, so that every bit edge is a breakpoint
* traffic: vtraffic from 50 us to ttraffic, ones in the first `ones` bits of every `period` counted from 0
* (the phase of bench/traffic_long.inc)
* burst: vburst from 50 us for tb
* pattern: four ones of vgpk from tpat
vdata data 0 pulse(0 1 0 1n 1n {ones*50u - 1n} {period*50u})
vgate gate 0 pwl(0 0 50u 0 {50u + 1n} 1 {ttraffic - 1n} 1 {ttraffic} 0)
vbst bst 0 pwl(0 0 50u 0 {50u + 1n} 1 {50u + tb - 1n} 1 {50u + tb} 0)
vpat pat 0 pwl(0 0 {tpat} 0 {tpat + 1n} 1 {tpat + 200u - 1n} 1 {tpat + 200u} 0)
benv env 0 v = {vtraffic} * v(data) * v(gate) + {vburst} * v(bst) + {vgpk} * v(pat)

ndet env vcm settle vdet envdet_bb
npga vdet vcm range settle dout out pga_fit
ncmp out vth dout cmp_fit
cload out 0 1p
cdout dout 0 10f

* pA currents in the DC path
.option abstol=1e-15 gmin=1e-15
.tran {tstep} {tstop} {tstart} {tmax}

.control
save v(dout) v(out) v(vth) v(env) v(vcm)
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata decode.txt v(dout) v(out) v(vth) v(env) v(vcm)
.endc
.end
