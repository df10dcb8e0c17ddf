# Design note: the PGA's DC path, overload and threshold in use

This note describes the DC path before its hold. doc/hold-design-note.md describes the change that
holds it in the 34 dB range while the carrier is on, and moves vth to vcm - 20 mV.

This note describes the change of architecture for the margins in use (traffic, overload and range
spans). Its first version went to the architecture review (findings N1 to N9 in
doc/design_review.rst). This version describes the circuit as built after that review. Figures are
from `signoff sim` runs of 2026-12-25 on the extracted pga_core (C-only), unless a line says
schematic.

## What failed in the first build

The summing node `sn` had one DC path: the p+ drain junction of the pseudo-resistor's device on `sn`
into its n-well, which sat on `fb`. That junction conducts one way.

- After 100 ms of balanced data the ones ended on vth at the hot corners (review B1).
- A 100 mV burst left out railed for 0.1 to 0.2 s (B3).
- The THD row measured the junction's transient (B8).

## The DC path: a bias-tracked, saturating nMOS pseudo-resistor

```
     sn ──[MEA nfet 0.6/20]── pm ──[MEB nfet 0.6/20]── fb
           gate ga, body vcm            gate gb, body fb
ga = vcm + V_GS(MRA at I_ref)     gb = fb + V_GS(MRB at I_ref)
MRA, MRB: nfet 104/4, 8 fingers; I_ref about 3 nA each, four pfet_01v8_lvt 0.42/20 in series
```

- Each half is a subthreshold nMOS whose gate sits a replica's V_GS above one terminal. MEA limits the
  current into `sn` (out above vcm), and MEB limits the current out of `sn` (out below vcm). Each
  saturates at I_ref times the W/L ratio, which tracks over the corners because it is a ratio of
  subthreshold currents.
- MEA, MRA and the settle switch's `sn` side sit in an isolated p-well on vcm. MEB and MRB sit in one
  on `fb`. No junction on `sn` is biased to a supply. The wells' junctions to the deep n-well are not in
  the netlist, because the kit's diode models give a wrong operating point with a biased anode. Their
  pA land on vcm and fb.
- The halves are nMOS because a pMOS half on `sn` would need its gate below vss at ss_cold.
- Each half is one long device, so only two diffusions sit at the op-amp's offset from the vcm well.
  MSA shares MEA's diffusion on `sn`. At 85 C those junctions still raise the offset at out by up to
  1.4 times the op-amp's (N2; schematic, a series offset source in pga_ac).
- Replica B's source and body are `fb`, so `gb` follows `fb` with no lag.

## Settle switch

`sn` - MSA - `ms` - MSB - `fb` while settle is high. MSC clamps `ms` to vcm while settle is low, so
nothing leaks from `fb` into `sn` when out rails. MSA is an nfet 0.42/0.15 in the vcm well. MSB is an
nfet 2/0.15 in the substrate. The unity-gain loop that settle closes has 42 to 54 deg of phase margin
and 6.3 to 10.7 dB of gain margin over the corners (loop).

## Threshold and margins

There is one vth for both ranges, vcm - 14 mV. It is placed for the rested state (zeros at vcm plus
the settle switch's benign injection of a few mV) and the drifted state (balanced traffic). Each level
must clear its trip point by 3 sigma of the untrimmed offsets. Seen from vth, that is 13.7 mV at the
worst corner for the PGA's and comparator's offsets measured with an ideal bias current
(doc/mismatch.md, which says what that leaves out). The rows hold every margin to it.

## What the build showed beyond the review

- **The middle node pumps charge.** `pm` rises within microseconds when out rises (MEB is then far
  from its limit), but it falls only at the limited current, partly into `sn`. Under large swings the
  element therefore favours the current into `sn`, and the baseline moves below vcm:
  - 3 to 8 mV after 20 mV traffic, which moves the ones away from vth;
  - about 190 mV after 100 mV traffic in the 34 dB range, where out clips;
  - 70 to 100 mV under the THD row's 0.4 Vpp tone at 5 kHz, settling over about a second.
  The THD bench records at that steady baseline (design failure 28).
- **Overload recovery.** Out is 6.3 to 7.8 mV above vcm 2 ms after a 100 mV, 300 us burst, and the 20 mV
  pattern then decodes at every corner (overload).
- **Spans.** The 34 dB range decodes from 20 to 100 mV, with out clipping above about 40 mV. The
  14 dB range decodes from 70 to 100 mV. Both held from rest and after 100 ms (34 dB) or 300 ms (14 dB)
  of balanced traffic; at 100 mV in the 34 dB range out's mean still moved by up to 2.4 mV in the
  last 5 ms, so those records had not reached steady state (doc/spans.md).
