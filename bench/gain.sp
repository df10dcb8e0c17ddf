* Sulwick gain: closed-loop gain v(out)/v(vdet) at 5 kHz in each range, the chain at rest, driven by a
* small signal at the RF port through the L-match, DC block and detector (real source), loaded by the
* comparator and 1 pF. Also prints the op-amp tail's source-drain voltage (review R6).
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out out sulwick_chain

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
op
let tail_vsd_v = v(vdd) - v(xdut.xpga.xamp.tail)
echo "tail_vsd_v = $&tail_vsd_v"
ac lin 1 5k 5k
let gain34_db = db(mag(v(out)) / mag(v(xdut.vdet)))
echo "gain34_db = $&gain34_db"
alter vrange dc = 0
ac lin 1 5k 5k
let gain14_db = db(mag(v(out)) / mag(v(xdut.vdet)))
echo "gain14_db = $&gain14_db"
.endc
.end
