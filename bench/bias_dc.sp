Sulwick bias_dc: the bias block alone

vdd vdd 0 {vdd}
* reference, counted in the supply current
iref ibias 0 2u
xbias vdd 0 ibias isrc_rep isnk_rep isnk_det isnk_amp isnk_cmp bias

* outputs at the replica drain, vcm, vdet and the pMOS diodes
vsrc isrc_rep 0 dc 0.9
vrep isnk_rep 0 dc 0.45
vdet isnk_det 0 dc 0.45
vamp isnk_amp 0 dc {vdd-0.65}
vcmp isnk_cmp 0 dc {vdd-0.65}

.control
* currents at the operating point
op
let isrc = i(vsrc)
let isnkrep = -i(vrep)
let isnkdet = -i(vdet)
let isnkamp = -i(vamp)
let isnkcmp = -i(vcmp)
let iown = -i(vdd) - isrc
let i_src_rep_ua = isrc*1e6
let i_snk_rep_ua = isnkrep*1e6
let i_snk_det_ua = isnkdet*1e6
let i_snk_amp_ua = isnkamp*1e6
let i_snk_cmp_ua = isnkcmp*1e6
let i_own_ua = iown*1e6
let i_rep_diff_na = (isrc - isnkrep)*1e9
let vbpc_v = v(xbias.vbpc)
let vbnc_v = v(xbias.vbnc)
let vds_nmain_v = v(xbias.nref)
let vsd_pmain_v = v(vdd) - v(xbias.pa)
echo "i_src_rep_ua = $&i_src_rep_ua"
echo "i_snk_rep_ua = $&i_snk_rep_ua"
echo "i_snk_det_ua = $&i_snk_det_ua"
echo "i_snk_amp_ua = $&i_snk_amp_ua"
echo "i_snk_cmp_ua = $&i_snk_cmp_ua"
echo "i_own_ua = $&i_own_ua"
echo "i_rep_diff_na = $&i_rep_diff_na"
echo "vds_nmain_v = $&vds_nmain_v"
echo "vsd_pmain_v = $&vsd_pmain_v"
echo "vbnc_v = $&vbnc_v"
echo "vbpc_v = $&vbpc_v"

* r_out of the isnk_det sink
alter vdet dc = 0.55
op
let rout_snk_mohm = 0.1/(-i(vdet) - op1.isnkdet)/1e6
echo "rout_snk_mohm = $&rout_snk_mohm"

* r_out of the isrc_rep source
alter vdet dc = 0.45
alter vsrc dc = 1.0
op
let rout_src_mohm = 0.1/(op1.isrc - i(vsrc))/1e6
echo "rout_src_mohm = $&rout_src_mohm"

* compliance at 0.3 V and vdd - 0.45 V
let vtop = v(vdd) - 0.45
alter vsrc dc = $&vtop
alter vrep dc = 0.3
alter vdet dc = 0.3
alter vamp dc = 0.3
alter vcmp dc = 0.3
op
let i_src_rep_top_ua = i(vsrc)*1e6
let i_snk_rep_0v3_ua = -i(vrep)*1e6
let i_snk_det_0v3_ua = -i(vdet)*1e6
let i_snk_amp_0v3_ua = -i(vamp)*1e6
let i_snk_cmp_0v3_ua = -i(vcmp)*1e6
echo "i_src_rep_top_ua = $&i_src_rep_top_ua"
echo "i_snk_rep_0v3_ua = $&i_snk_rep_0v3_ua"
echo "i_snk_det_0v3_ua = $&i_snk_det_0v3_ua"
echo "i_snk_amp_0v3_ua = $&i_snk_amp_0v3_ua"
echo "i_snk_cmp_0v3_ua = $&i_snk_cmp_0v3_ua"
.endc
.end
