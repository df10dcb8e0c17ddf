* Sulwick wake-up receiver baseband: top level above the xschem leaves.
*
* sulwick        the IP: pins vdd vss rfin vcm vth ibias range settle dout, with the PGA's op-amp
*                output `out` joined to its feedback network `fb`.
* sulwick_chain  the same chain with out and fb brought out apart, so that the loop bench can break the
*                loop at the follower's low impedance (review R1). sulwick is this chain, joined.
*
* Leaves (xschem, netlisted into build/xschem/): bias, envdet, pga_core (holds opamp), comparator.
* Pins: vcm and vth come from the host's ladder (up to 20 kOhm); ibias is a 2 uA reference sunk by the
* host; range = 1 selects 34 dB, 0 selects 14 dB; settle = 1 shorts the PGA feedback (hold >= 20 us
* after power-up and after each range change); dout = 1 while the carrier is on.

.subckt sulwick_chain vdd vss rfin vcm vth ibias range settle dout out fb
* cascoded mirrors from the 2 uA reference
xbias vdd vss ibias isrc_rep isnk_rep isnk_det isnk_amp isnk_cmp bias
* subthreshold envelope detector and its replica on vcm; while settle is high (and 0.1 us after),
* the detector gate holds the replica bias, so the PGA stores a quiet baseline even with a carrier on
xdet vdd vss rfin vcm settle isrc_rep isnk_rep isnk_det vdet envdet
* switched 34/14 dB capacitive PGA on the two-stage Miller op-amp; in the 34 dB range its DC path holds
* while dout = 1, so the carrier-off level sets the baseline
xpga vdd vss vdet vcm range settle isnk_amp out fb dout pga_core
* hysteresis comparator: dout = 1 while out is below vth
xcmp vdd vss out vth isnk_cmp dout comparator
* wire-load estimates of the nets between the leaves (the leaves carry their own inside)
cw_vdet vdet vss 8f
cw_out out vss 10f
cw_fb fb vss 5f
cw_dout dout vss 5f
cw_bias1 isnk_amp vss 5f
cw_bias2 isnk_cmp vss 5f
cw_bias3 isnk_det vss 3f
cw_bias4 isnk_rep vss 3f
cw_bias5 isrc_rep vss 3f
.ends sulwick_chain

.subckt sulwick vdd vss rfin vcm vth ibias range settle dout
xchain vdd vss rfin vcm vth ibias range settle dout out out sulwick_chain
.ends sulwick
