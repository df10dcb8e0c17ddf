* pga_ac: closed-loop gain and loop gain of the Sulwick PGA core, block alone
* isnk_amp by an ideal 2 uA sink (the bias block's current); vcm 0.45 V through 20 kOhm;
* vdet from a 0.45 V source through 20 kOhm with 2 pF (C_det) standing for the detector; out joined to fb through
* the 0 V source vbrk (series injection point of the loop gain, at the follower's low impedance);
* load on out: 1 pF + 0.3 pF (comparator); range and settle from ideal CMOS-level sources.
* Loop gain T = -v(out)/v(fb): fb drives the feedback network, out is what returns (about A0*beta at 100 Hz).
vdd vdd 0 {vdd}
vss vss 0 0
ibias isnk vss 2u
vcms vcm_src 0 0.45
rcm vcm_src vcm 20k
vsig det_src 0 dc 0.45 ac 1
rdet det_src vdet 20k
cdet vdet 0 2p
vrange range 0 {vdd}
vsettle settle 0 0
xdut vdd vss vdet vcm range settle isnk out fb pga_core
vbrk fb out dc 0 ac 0
cload out 0 1p
ccmp out 0 0.3p
.control
* ---- 34 dB range (range = 1) ----
op
let vout_rest_mv = (v(out) - v(vcm))*1000
echo "vout_rest_mv = $&vout_rest_mv"
ac dec 20 0.001 100k
let g = v(out)/v(vdet)
let gdb = db(g)
meas ac gain34_db find gdb at=5k
let glow = gain34_db - 3
meas ac f_hp_hz when gdb=glow rise=1
echo "gain34_db = $&gain34_db"
echo "f_hp_hz = $&f_hp_hz"
alter @vsig[acmag] = 0
alter @vbrk[acmag] = 1
ac dec 40 10 100meg
let t = -v(out)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_lf34_db find tdb at=100
meas ac f_c34 when tdb=0 fall=1
meas ac ph34 find tph when tdb=0 fall=1
let pm34_deg = 180 + ph34
let f_c34_khz = f_c34/1e3
echo "pm34_deg = $&pm34_deg"
echo "t_lf34_db = $&t_lf34_db"
echo "f_c34_khz = $&f_c34_khz"
* ---- 14 dB range (range = 0) ----
alter vrange dc = 0
alter @vsig[acmag] = 1
alter @vbrk[acmag] = 0
ac dec 20 10 100k
let g = v(out)/v(vdet)
let gdb = db(g)
meas ac gain14_db find gdb at=5k
echo "gain14_db = $&gain14_db"
alter @vsig[acmag] = 0
alter @vbrk[acmag] = 1
ac dec 40 10 100meg
let t = -v(out)/v(fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_lf_db find tdb at=100
meas ac f_c14 when tdb=0 fall=1
meas ac ph14 find tph when tdb=0 fall=1
let pm14_deg = 180 + ph14
let f_c14_khz = f_c14/1e3
echo "pm14_deg = $&pm14_deg"
echo "t_lf_db = $&t_lf_db"
echo "f_c14_khz = $&f_c14_khz"
.endc
.end
