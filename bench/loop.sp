* Sulwick loop: loop gain of the PGA in each range, the loop broken at fb (review R1) by a series
* source between the follower's output `out` (low impedance) and the feedback network `fb` (high
* impedance), so T = -v(out)/v(fb) (Middlebrook's voltage injection). Loaded by the comparator and
* 1 pF. Prints phase margin, the loop gain at 300 Hz (about A0*beta, proving the break is whole), the
* triode nulling resistor's value and its gate's headroom below vdd - 0.25 V (review R5).
.param ramp0=1
.include host.inc
.include rf.inc
.include ../netlist/sulwick.spice

xdut vdd 0 rfin vcm vth ibias range settle dout out fb sulwick_chain
vinj fb out dc 0 ac 1
* the RF port's AC probe stays off: vinj is the only AC source

vrange range_src 0 {vdd}
vsettle settle_src 0 0
venv env 0 0

.control
alter @vrfac[acmag] = 0
op
let rz_ohm = 1 / @m.xdut.xpga.xamp.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
let rz_gate_headroom_v = v(vdd) - 0.25 - v(xdut.xpga.xamp.vgz)
echo "rz_ohm = $&rz_ohm"
echo "rz_gate_headroom_v = $&rz_gate_headroom_v"
ac dec 40 1 100meg
let tl = -v(out) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac fc34 when tdb=0 cross=last
meas ac ph34 find tph at=fc34
meas ac tlf34 find tdb at=300
meas ac phlf34 find tph at=300
* T is positive at 300 Hz (above f_hp, below the dominant pole): count the phase from there
let turns34 = floor(phlf34 / 360 + 0.5)
let pm34_deg = 180 + ph34 - 360 * turns34
echo "pm34_deg = $&pm34_deg"
echo "fc34_hz = $&fc34"
echo "t_lf34_db = $&tlf34"
alter vrange dc = 0
ac dec 40 1 100meg
let tl = -v(out) / v(fb)
let tdb = db(tl)
let tph = cph(tl) * 180 / pi
meas ac fc14 when tdb=0 cross=last
meas ac ph14 find tph at=fc14
meas ac tlf14 find tdb at=300
meas ac phlf14 find tph at=300
* T is positive at 300 Hz (above f_hp, below the dominant pole): count the phase from there
let turns14 = floor(phlf14 / 360 + 0.5)
let pm14_deg = 180 + ph14 - 360 * turns14
echo "pm14_deg = $&pm14_deg"
echo "fc14_hz = $&fc14"
echo "t_lf14_db = $&tlf14"
let t_lf_db = tlf14
echo "t_lf_db = $&t_lf_db"
.endc
.end
