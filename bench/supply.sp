* Sulwick supply: the chain idle, 34 dB range
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
* rest offset and vcm pin current
op
let vout_rest_mv = abs(v(out) - v(vcm)) * 1000
let i_vcm_na = (v(vcm_lad) - v(vcm)) / 20e3 * 1e9
echo "vout_rest_mv = $&vout_rest_mv"
echo "i_vcm_na = $&i_vcm_na"
* supply current from a transient, because the .op can leave the comparator's latch undecided
tran 100n 200u
meas tran iavg avg i(vsup) from=100u to=200u
meas tran doutmax max v(dout) from=100u to=200u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
echo "dout_idle_max_v = $&doutmax"
.endc
.end
