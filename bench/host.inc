* Host side shared by the chain benches (included by each deck).
* The chain is netlist/sulwick.spice's sulwick_chain, instantiated as xdut by the deck, with out and fb
* on one node `out` except in the loop bench. Node names here: vdd, ibias, vcm, vth, range, settle,
* out, dout.
*
* The deck sets .param ramp0: 1 starts every source at its value (benches that start from .op);
* 0 ramps supply, reference, vcm and vth up from 0 V in 10 us (the powerup bench, with uic).
*
* supply: a stiff source at the corner's vdd
vsup vdd 0 pwl(0 {vdd*ramp0} 10u {vdd})
* the 2 uA reference, sunk from the ibias pin to vss by the host (it counts in the supply current)
iref ibias 0 pwl(0 {2u*ramp0} 10u 2u)
* vcm and vth: taps of the host's ladder, each through its 20 kOhm source impedance (review R8); one
* threshold for both ranges, 28 mV below vcm (review R4)
vvcm vcm_lad 0 pwl(0 {0.45*ramp0} 10u 0.45)
rvcm vcm_lad vcm 20k
vvth vth_lad 0 pwl(0 {0.436*ramp0} 10u 0.436)
rvth vth_lad vth 20k
* CMOS drivers of range and settle: 1 kOhm output resistance; the deck sets range_src and settle_src
rrange range_src range 1k
rsettle settle_src settle 1k
* loads: the specification's 1 pF on the PGA output beside the comparator, and a CMOS input on dout
cload out 0 1p
cdout dout 0 10f
