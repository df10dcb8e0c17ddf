* Sulwick opamp_ac: open-loop gain of the op-amp alone
vdd vdd 0 {vdd}
vss vss 0 0
* bias block's sink
ibias isnk vss 2u
* inp at vcm through 20 kOhm
vcm vcm_src 0 0.45
rcm vcm_src inp 20k
xdut vdd vss inp inn isnk out opamp
* DC feedback through 1 GH holds out at its operating point, AC drives inn through 1 F
lfb out inn 1e9
cbig inn acs 1
vac acs 0 dc 0 ac 1
* 1 pF and the comparator
cload out 0 1.3p
.control
op
let i_opamp_ua = -i(vdd)*1e6
let tail_vsd_v = v(vdd) - v(xdut.tail)
* Rz as 1/gds at V_DS = 0, and its tracking of M6
let gds_z = @m.xdut.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
let rz_ohm = 1/gds_z
let gm6 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[gm]
let rz_gm6 = rz_ohm*gm6
let rz_gate_headroom_v = v(vdd) - 0.25 - v(xdut.vgz)
let out_dc_v = v(out)
let n1_dc_v = v(xdut.n1)
let o2_dc_v = v(xdut.o2)
let i_follower_ua = @m.xdut.xmsf.msky130_fd_pr__nfet_01v8[id]*1e6
echo "i_opamp_ua = $&i_opamp_ua"
echo "tail_vsd_v = $&tail_vsd_v"
echo "rz_ohm = $&rz_ohm"
echo "rz_gm6 = $&rz_gm6"
echo "rz_gate_headroom_v = $&rz_gate_headroom_v"
echo "out_dc_v = $&out_dc_v"
echo "n1_dc_v = $&n1_dc_v"
echo "o2_dc_v = $&o2_dc_v"
echo "i_follower_ua = $&i_follower_ua"
* open loop
ac dec 40 1 1e9
let t = -v(out)/v(inn)
let tmag = abs(t)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=10
meas ac f_unity when tdb=0 fall=1
meas ac ph_unity find tph when tdb=0 fall=1
let gbw_mhz = f_unity/1e6
let pm_open_deg = 180 + ph_unity
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
