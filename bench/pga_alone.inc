* The PGA with its bias and its load, without the detector (thd, noise and the traffic record): the deck drives
* vdet. The bias block's outputs that feed the detector are held at their working voltages by sources.
.param ramp0=1
.include host.inc

xbias vdd 0 ibias isrc_rep isnk_rep isnk_det isnk_amp isnk_cmp bias
xpga vdd 0 vdet vcm range settle isnk_amp out out pga_core
xcmp vdd 0 out vth isnk_cmp dout comparator
vt_isrc isrc_rep 0 1.0
vt_irep isnk_rep 0 0.45
vt_idet isnk_det 0 0.45
