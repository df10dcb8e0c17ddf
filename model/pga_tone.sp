* Sulwick model: 5 kHz tone through the detector's output resistance into the PGA, comparator on out
.param vdd=1.8 rng=0 amp=0 doff=0 sset=1 tstop=1.225m tstep=0.2u
.include sulwick_fit.spice
.control
pre_osdi sulwick.osdi
.endc

vvcm vcm_lad 0 0.45
rvcm vcm_lad vcm 20k
vvth vth_lad 0 0.430
rvth vth_lad vth 20k
vrange range 0 {vdd*rng}
* the DC path's hold off: no comparator decision feeds back here
vdlow dlow 0 0
vsettle settle 0 pwl(0 {vdd*sset} 20u {vdd*sset} 20.01u 0)
vsig sig0 0 dc 0.45 sin(0.45 {amp} 5k 25u)
voff sig sig0 pwl(0 {doff} 22u {doff} 23u 0)
rdet sig vdet 36k
cdet vdet 0 2p
npga vdet vcm range settle dlow out pga_fit
ncmp out vth dout cmp_fit
cload out 0 1p
cdout dout 0 10f

.tran {tstep} {tstop} 0 {tstep}

.control
save v(out) v(vcm)
* pA currents in the DC path
option reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15
run
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(out) v(vcm)
.endc
.end
