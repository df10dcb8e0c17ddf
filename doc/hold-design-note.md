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

## The change, as built

```
     sn ──[MEA 0.6/20, gate gan]── pm ──[MEB 0.6/20, gate gb]── fb
                                    │
                                  [MEC nfet 2.4/2, gate gax]── vcm
     gan = gb in the 34 dB range, ga in the 14 dB range
     hold = range AND dout;   gax = ga while hold = 1, vss while hold = 0
```

- **MEA's gate on gb in the 34 dB range.** gb sits V_GS(MRB) above out, ga V_GS(MRA) above vcm, so at
  rest the two are the same and the path is as before. When out falls, MEA's drive falls with it at
  once, by exp(-(vcm - out)/nU_T): a twentieth or less for the ones at 20 mV, nothing for a clipped
  out. When out rises above vcm, MEA pulls harder. This acts at the edge itself, before the comparator
  has decided.
- **The clamp while the carrier is on.** While dout = 1 in the 34 dB range, MEC clamps pm to vcm. It has
  about 40 times MEA's conductance at the same gate drive, so pm sits 1 to 2 mV below vcm and its time
  constant, C_pm / G_MEC, is 1 to 2 us. Without the clamp pm would follow out down and MEA, whose
  source it is, would pass half of MEB's current. With it, the current MEB draws comes from vcm, and
  the kick that each rising edge of out gives pm goes to vcm while the comparator's delay still holds
  the clamp.
- The zeros then set the baseline. Only while the carrier is off does the path act, and it pulls the
  zeros' level to its null at vcm. The ones neither move the baseline nor droop.
- An overload rails out low, so MEA is off for the whole burst, even though sn leaves vcm while the
  loop is open.
- **The hold is partial and pushes nothing down, so it does not lock.** What MEA passes while held is
  its cut conductance times sn - pm, a few mV of either sign with the op-amp's offset: femtoamperes
  for the ones at 20 mV. A lock would need the carrier-off level past the comparator's upper trip
  point, about 16 mV below vcm, and nothing drives it there.
- MHD pulls MEC's gate to vss, not vcm, while the hold is off, so MEC is off at 85 C too, where the
  replica's drive is only 0.10 to 0.15 V.
- **The 14 dB range is unchanged.** There gan = ga, hold = 0 and MEC is off. The THD row's 0.4 Vpp
  tone lies in this range. A zero-level restore would take the tone's top to vcm and its bottom to the
  follower's rail, so it is not applied there. In the 14 dB range the path still seeks the median.
- **Threshold.** With the zeros held at vcm, the zeros' margin is what is left of vcm - vth. With vth
  at vcm - 14 mV the first cut left the zeros 13.6 mV (ss_hot) and 14.4 mV (ff_hot) from vth after
  25 % ones, while the ones kept 42 to 50 mV. We move vth to vcm - 20 mV.
- Logic in pga_core: a NAND2 of range and dout and an inverter; one transmission gate from ga to gax
  and MHD from gax to vss; two transmission gates for gan, switched by range. pga_core gains an input
  dout, which the top level joins to the comparator's output.

## The first cut and what review found

The note went to review with a simpler first cut: MEA's gate stayed on ga, MEC was 2.4/2 with its gate
pulled to vcm while off, and vth stayed at vcm - 14 mV. The review (doc/design_review.rst, H1 to H6)
showed three faults, and the built version answers each.

- H1. While out is railed, sn sits 14 to 21 mV above vcm, so MEA passed 55 to 68 % of its current
  from sn into the clamped pm for the whole burst. Our scratch run of the 5 ms burst gave 8 errors at
  ff_hot, out 58.7 mV high 2 ms after the burst. MEA's gate on gb turns it off while out is clipped.
- H2. With MEA's gate on ga and pm 1 to 2 mV below vcm, an op-amp offset of -1.3 to -1.9 mV reversed
  the current that the hold lets through, and the hold could lock. With MEA's gate on gb that current
  is some twenty times smaller for the ones at 20 mV, and nothing else pushes the baseline down.
- H3. MEC's gate at vcm still let it conduct at 85 C, in the 14 dB range too. Its gate now goes to
  vss.

Two middle steps failed and are in doc/design-failures.md: MEC at 0.6/6, so that pm sat U_T/3 below
vcm, locked at ss_cold (44); and MEA's gate switched to gb only by the hold, which left the falling
edges' kicks to drain from sn until the comparator decided (45). A 40 fF capacitor from pm to vcm cut
those kicks but strengthened the pump of the THD tone, whose baseline at ss_cold then ran to the rail
(46). MEA's gate on gb for the whole 34 dB range answers the falling edges at once.

## Start-up

The replica gates ga and gb carry about 3.5 pF each and charge at I_ref = 3 nA. As ga rises after
power-up it lifts pm and the channel through the gate capacitance, and that charge drains into sn for
a millisecond (pm 144 mV above vcm 100 us after power-up, tt). A boost of ga and gb while settle is high was tried (0.2 uA each). It
failed: ga's extra current flows into the vcm pin, lifts vcm by 6.5 mV while settle is high, and the
detector follows vcm back with a lag at release, so out came back 70 mV high (6 errors, tt). It is not
built.

## Mismatch

In the 34 dB range the zeros set the baseline, so an imbalance of the halves (sigma 3.4 % of the sum
at tt, review C3) moves only the element's slope near its null, not the level. In the 14 dB range
the path still seeks the median, and the imbalance still moves the baseline under long balanced
traffic. The rows with samples = 8 run balanced and 75 % traffic in the 34 dB range.

What the runs showed since (design failure 49, doc/mismatch.md): the op-amp's offset moves the level.
While held, pm sits at vcm but sn at vcm plus the offset, and MEA, its gate on gb, still passes a
current set by that difference for the whole of each one. By hand, at the equilibrium where the zeros' restore
undoes it, the zeros sit away from sn by about D / (1 - D) times the ratio of MEA's held conductance to
the path's series conductance, times the offset: roughly three times the offset at 75 % ones if the
two conductances are alike. 30 samples at ss_hot left 13 of 30 ones under 13.7 mV and two samples
deaf. Two directions for the next change, neither built nor reviewed (each since tried in a simple
form on a scratch copy):

- MEA off while held: its gate to vss through a pull-down, the gb gate opened by range AND NOT dout,
  so no current reaches sn while the carrier is on. Tried on a scratch copy of the schematic (design
  failure 50): it locks, the zeros ending below vth at ss_hot in 8 of 9 runs. Ruled out as it stands.
- A clamp reference that follows sn: pm clamped to a buffered copy of sn's level sampled while
  settle is high, so MEA sees no offset. The reference must sink MEB's current for 100 ms, so it
  needs a buffer, whose own offset then counts. Its simplest form, pm tied to sn itself with MEB
  switched off while held, was tried on a scratch copy and pumped out upwards instead (design failure
  51).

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

## Scratch figures of the attempts (schematic, vth = vcm - 14 mV, ones / zeros from vth, mV)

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

The built version, on the project's netlists (schematic, vth = vcm - 20 mV, conversion measured in the
chain at each corner), `signoff sim` of 2026-12-26:

| case | ones / zeros from vth |
|---|---|
| 75 % ones, ff_hot | 37.1 / 19.9 mV |
| 75 % ones, ss_cold | 52.9 / 19.2 mV |
| 25 % ones, ss_hot | 42.4 / 20.1 mV |
| 5 ms burst at 100 mV, pattern 2 ms later, ff_hot | 35.0 / 22.0 mV, out 2.4 mV above vcm at 2 ms |
