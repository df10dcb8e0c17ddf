.include pga_alone.inc

* The detector as its Thevenin equivalent, the conversion measured in the chain at the same corner
* behind 36 kOhm (n Ut / 1 uA) with C_det. At baseband the PGA's input is a capacitor, so vdet's DC
* step is the source's.
* Data from 50 us to ttraffic, ones in the first `ones` bits of every `period` (counted from 0),
* then the pattern; pulse and pwl sources, so that every bit edge is a breakpoint
vdata data 0 pulse(0 1 0 1n 1n {ones*50u - 1n} {period*50u})
vgate gate 0 pwl(0 0 50u 0 {50u + 1n} 1 {ttraffic - 1n} 1 {ttraffic} 0)
vpat pat 0 pwl(0 0 {ttraffic + 50u} 0 {ttraffic + 50u + 1n} 1 {ttraffic + 250u} 1 {ttraffic + 250u + 1n} 0)
bsig sig 0 v = 0.45 + {conv} * (v(data) * v(gate) + v(pat))
rdet sig vdet 36k
cdet vdet 0 2p
* constant for the control section
vtt tt 0 {ttraffic}
rtt tt 0 1meg

.control
save v(out) v(dout) v(vth) v(vcm) v(vdd) v(tt)
op
let ttv = v(tt)
set ttv = "$&ttv"
let tstop = $ttv + 0.475e-3
set tstop = "$&tstop"
* steps of at most 2 us between edges: against 0.5 us, 3 min instead of 5.3 and the margins
* within 0.25 mV (75 % ones at ss_hot, extracted core, scratch runs of 2026-12-26)
tran 0.5u $tstop 0 2u
* baseline at the end of the traffic, and its drift over the last 5 ms
let tb1 = $ttv - 5.1e-3
let tb2 = $ttv - 5e-3
let te1 = $ttv - 0.1e-3
let te2 = $ttv
meas tran bfirst avg v(out) from=$&tb1 to=$&tb2
meas tran blast avg v(out) from=$&te1 to=$&te2
meas tran vcmend avg v(vcm) from=$&te1 to=$&te2
let baseline_mv = (blast - vcmend) * 1000
let baseline_drift_mv = (blast - bfirst) * 1000
echo "baseline_mv = $&baseline_mv"
echo "baseline_drift_mv = $&baseline_drift_mv"
* share of the traffic's second half with dout high: the traffic reached the comparator
let th = $ttv / 2
meas tran dhigh avg v(dout) from=$&th to=$&te2
meas tran vddm avg v(vdd) from=$&th to=$&te2
let dout_duty = dhigh / vddm
echo "dout_duty = $&dout_duty"
* for sulwick.decode
let tend = $tstop - 5u
meas tran vddend find v(vdd) at=$&tend
let t0 = $ttv + 50e-6
let tw = $ttv + 20e-6
echo "pattern=11110000 vdd=$&vddend t0=$&t0 tbit=50e-6 twatch=$&tw one_low=1" > decode.par
set wr_singlescale
set wr_vecnames
linearize v(dout) v(out) v(vth)
wrdata decode.txt v(dout) v(out) v(vth)
.endc
