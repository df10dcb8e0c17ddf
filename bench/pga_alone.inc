.param ramp0=1
.include host.inc

xbias vdd 0 ibias isrc_rep isnk_rep isnk_det isnk_amp isnk_cmp bias
* the deck drives vdet
xpga vdd 0 vdet vcm range settle isnk_amp out out dout pga_core
xcmp vdd 0 out vth isnk_cmp dout comparator
* the detector's bias outputs at their working voltages
vt_isrc isrc_rep 0 1.0
vt_irep isnk_rep 0 0.45
vt_idet isnk_det 0 0.45
