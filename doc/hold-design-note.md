# Design note: a decision-directed hold of the PGA's DC path

This note describes a change of the summing node's DC path for the history of use: unbalanced traffic,
long overloads, mismatch of the two halves and the first pattern after power-up (review C1 to C3 and
the start-up margin). It extends doc/in-use-design-note.md, which describes the path as it stands.
Figures are from `signoff sim` runs of 2026-12-26 on scratch copies of the schematic netlists
(schematic, not extracted), with the detector as its Thevenin equivalent at a conversion of 1.28 mV
(the chain's figure at 20 mV and ff_hot), unless a line says otherwise.

## The path as it stands

```
     sn ──[MEA nfet 0.6/20]── pm ──[MEB nfet 0.6/20]── fb (= out)
           gate ga = vcm + V_GS(MRA at 3 nA)      gate gb = fb + V_GS(MRB at 3 nA)
```

MEA limits the current into sn while out is above vcm (the zeros' side). MEB limits the current out
of sn while out is below vcm (the ones' side). Both saturate at about I_u = 2 to 5 pA over the
corners. The group F (2 units, about 130 fF) carries that current in the 34 dB range.

## Why it fails in use

- **It seeks the median of out.** A saturating path settles where out spends equal time above and
  below its null. After 100 ms of 75 % ones (1110) the ones rise to the null. At ff_hot the ones end
  3.6 mV from vth in our scratch run (6.6 mV in review C1). We need 13.7 mV (half the hysteresis plus
  3 sigma of the offsets).
- **A static asymmetry cannot fix it.** We made the zeros' side five times stronger (MRA fed
  5 x I_ref). The ones then sat 6.5 mV from vth at ff_hot. Between the two saturated ends the series
  element's current is set by the weaker half and follows exp(v/U_T), so the zeros stay at least
  U_T ln 4, 36 to 43 mV, above the null at 75 % ones, whatever the ratio. The THD row's tone also
  moved from -84 to -113 mV of baseline (tt), because it sees the same asymmetry.
- **A long overload moves charge for as long as it lasts.** While out rails low, MEB passes I_u out
  of sn. After a 5 ms burst out comes back some 200 mV high, and the path returns it at I_u
  (review C2).

## The change: clamp the middle node while the carrier is on, in the 34 dB range

```
     sn ──[MEA 0.6/20, gate ga]── pm ──[MEB 0.6/20, gate gb]── fb
                                   │
                                 [MEC nfet 2.4/2, gate gax]── vcm
     gax = ga while hold = 1, vcm while hold = 0;   hold = range AND dout
```

- The comparator's decision is the one sharp sign of the carrier-off level that the chain has. While
  dout = 1 (the carrier is on) in the 34 dB range, MEC pulls pm to vcm. MEA then has sn (at vcm, held
  by the op-amp) on one side and pm, a few mV below vcm, on the other, and carries almost nothing.
  The current that MEB draws towards out comes from vcm through MEC, not from sn.
- The zeros then set the baseline: only while the carrier is off does the path act, and it pulls the
  zeros' level to its null at vcm. The ones neither move the baseline nor droop.
- An overload rails out low, so dout = 1, and the path holds for the whole burst.
- **The hold is partial, so it cannot lock.** pm sits delta = I_u / G_C below vcm, where G_C is MEC's
  conductance (about 40 times MEA's near zero bias). MEA therefore still passes about I_u / 40 out
  of sn while the ones last. A full hold would leave the path open for as long as dout stays 1: a
  baseline pushed below the comparator's upper trip point would never return. We met that case:
  with MEA's gate switched off during the hold, 25 % ones at ss_cold left the zeros 10.6 mV below vcm,
  inside the hysteresis, and dout stayed 1 (8 errors).
- **Why the middle node and not a half.** Weakening MEA (its gate to vcm, a sixth left on) or MEB
  was tried first.
  - MEB held: 8 errors at ff_hot, 75 % ones, the ones 0.3 mV on the wrong side of vth. Each falling
    edge of out kicks pm down through MEB's channel and body, which sit on the fb well, and pm then
    recovers from sn through MEA.
  - MEA weakened to a sixth: 75 % ones left 15.8 mV at ff_hot but 6.7 mV at ss_cold. In the ones'
    direction MEA is not the limiting half: its source is pm, its V_GS rises as pm falls, and it
    passes far more than a sixth. The five-device stack that made the sixth also held start-up charge
    on its inner nodes (2 errors in the first pattern after power-up, tt).
  - With MEC the edge kicks relax into vcm. MEC is short (2 um), so its gate, switched between ga
    and vcm at each edge, takes little charge from ga (0.2 % of ga's 3.5 pF). A first MEC of 6/20
    took 27 mV off ga at each edge and did worse than no hold.
- **The 14 dB range is unchanged.** hold = 0 there. The THD row's 0.4 Vpp tone lies in this range.
  A zero-level restore would take the tone's top to vcm and its bottom to the follower's rail, so it
  is not applied there. In the 14 dB range the path still seeks the median.
- **Threshold.** With the zeros pinned near vcm and the ones held, the zeros' margin is what is left
  of vcm - vth after the small pumps at the data edges. With vth at vcm - 14 mV, 25 % ones left the
  zeros 13.6 mV (ss_hot) and 14.4 mV (ff_hot) from vth, against 13.7 mV, while the ones kept 42 to
  50 mV. We move vth to vcm - 20 mV, so that both levels keep margin in both states. In the 14 dB
  range, balanced traffic at 70 mV leaves the levels about +-42 mV about vcm, still clear of it.
- Logic in pga_core: a NAND2 of range and dout, and an inverter, drive a transmission gate from ga to
  gax and an nMOS from gax to vcm (in the vcm well). pga_core gains an input dout, which the top level
  joins to the comparator's output. The comparator's output then drives two more gates.

## Start-up

The replica gates ga and gb carry about 3.5 pF each and charge at I_ref = 3 nA. As ga rises after
power-up it lifts pm and the channel through the gate capacitance, and that charge drains into sn for
a millisecond (pm 144 mV above vcm 100 us after power-up, tt). The hold helps here, since pm is
clamped while the ones last. A boost of ga and gb while settle is high was tried (0.2 uA each). It
failed: ga's extra current flows into the vcm pin, lifts vcm by 6.5 mV while settle is high, and the
detector follows vcm back with a lag at release, so out came back 70 mV high (6 errors, tt). It is not
built.

## Mismatch

In the 34 dB range the zeros set the baseline, so an imbalance of the halves (sigma 3.4 % of the sum
at tt, review C3) moves only the element's slope near its null, not the level. In the 14 dB range
the path still seeks the median, and the imbalance still moves the baseline under long balanced
traffic. The rows with samples = 8 run balanced and 75 % traffic in the 34 dB range.

## Rows that will show it (every locked corner)

| row | case | limit |
|---|---|---|
| traffic75 errors, ones and zeros margins | 100 ms of 1110, then 11110000 at 20 mV, 34 dB | 0 errors, 13.7 mV |
| traffic25 errors, ones and zeros margins | 100 ms of 1000, the same | 0 errors, 13.7 mV |
| overload5 errors and margins | a 100 mV burst of 5 ms, the pattern 2 ms after it ends | 0 errors, 13.7 mV |
| traffic and traffic75, samples = 8 | balanced and 75 % traffic under mismatch | 0 errors, 13.7 mV |
| powerup margins | the first pattern after power-up | 13.7 mV |

The THD row, the rest offset (R7), start-up, settle, range switching and every existing row must still
hold.

## Scratch figures (schematic, vth = vcm - 14 mV, ones / zeros from vth, mV)

| case | as drawn | MEB held | MEA to a sixth | MEC clamp (this note) |
|---|---|---|---|---|
| 75 % ones, ff_hot | 3.6 / 54.5 | -0.3 / 58.1, 8 errors | 15.8 / 37.3 | 35.0 / 27.3 |
| 75 % ones, ss_cold | | | 6.7 / 48.3 | 27.2 / 35.5 |
| 75 % ones, ss_hot | | | 27.8 / 30.1 | |
| 75 % ones, tt | | | 9.9 / 43.8 | |
| 25 % ones, ff_hot | | | 36.9 / 18.1 | 48.7 / 14.4 |
| 25 % ones, ss_cold | | | | 42.4 / 21.2 |
| 25 % ones, ss_hot | | | | 49.8 / 13.6 |
| 25 % ones, tt | | | | 44.3 / 19.2 |
