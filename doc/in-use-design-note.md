# Design note: the PGA's DC path, overload and threshold in use

This note proposes the change of architecture for the margins in use (traffic, overload and range
spans) and is the input to the architecture review. Figures marked "scratch" come from ngspice runs of
a trial netlist with the kit's models at the four locked corners, before any of it is built into the
project; they are schematic.

## What fails today

The summing node `sn` of the PGA has one DC path: the p+ drain junction of the pseudo-resistor's
device on `sn` into its n-well, which sits on `fb`. That junction conducts one way.

- After 100 ms of balanced 1010 data at 20 mV in the 34 dB range, the baseline settles beyond the
  data's mean. At ff_hot the ones end at vth itself and the pattern gives 8 errors (ff_hot, ss_hot).
- A 100 mV, 300 us burst in the 34 dB range rails out; the junction on `sn` conducts hard while out
  is low and moves about 1 pC. Out is back within 25 mV of vcm only after 127 to 225 ms.
- The THD row measures the junction's transient, not the PGA.
- The 14 dB range does not reach 45 mV with vth = vcm - 28 mV, so the ranges leave a gap.

## Proposed DC path: a bias-tracked, saturating nMOS pseudo-resistor

```
        sn ──[M_A: 3 x nfet 0.42/10 in series]── pm ──[M_B: 3 x nfet 0.42/10 in series]── fb
              gate ga, body = p-well on vcm              gate gb, body = p-well on fb
  ga = vcm + V_GS(MRA at I_ref)                    gb = fb + V_GS(MRB at I_ref)
  MRA: nfet 104/2 diode, source and body on vcm    MRB: nfet 104/2 diode, source and body on fb
  I_ref about 3 nA each: four pfet_01v8_lvt 0.42/20 in series, gates on the op-amp's bias line
```

- Each half is a subthreshold nMOS whose gate is held a replica's V_GS above one terminal of the
  element. M_A's source terminal is `sn` (which the loop holds at vcm), M_B's is `fb`. Current
  into `sn` (out above vcm) is limited by M_A; current out of `sn` (out below vcm) by M_B. Each
  saturates at I_max = I_ref x (W/L ratio), which tracks over process, supply and temperature because
  it is a ratio of subthreshold currents. The element is odd-symmetric in V = fb - sn to the extent
  that the two replicas and halves match.
- Both halves sit in isolated p-wells (deep n-well): M_A's well on vcm, so the n+ diffusion on `sn`
  has about zero volts across it (sn = vcm + op-amp offset); M_B's well on `fb`, which the follower
  holds. No junction on `sn` is biased to a supply (R7), and its well's leakage lands on vcm or fb.
- nMOS, not pMOS: a pMOS half with its source on `sn` at 0.45 V would need its gate below vss at
  ss_cold (pfet_01v8 needs V_SG about 0.8 V for tens of pA/sq at -40 C), and pfet_01v8_lvt conducts
  more than I_max at V_SG = 0 at ff_hot (about 1.4 nA/sq). The nMOS gate sits 0.18 to 0.43 V above
  its source (scratch), inside the supply at every corner.
- Replica B's source and body are `fb`, and its drain is its gate `gb`: its capacitances are all
  between `gb` and `fb`, so `gb` follows `fb` with no lag at data rates.
- Scratch, element alone with `sn` = vcm: I_max 2.1 to 2.6 pA (tt, ff_hot, ss_cold), 1.0 to 1.3 pA at
  ss_hot; the two directions agree within 5 % at tt and ff_hot and within 25 % at ss_hot. The knee
  is about 30 to 40 mV: 73 % of I_max at 50 mV.
- Small-signal f_hp in the PGA (scratch, pga_ac): 47 Hz (tt), 49 Hz (ff_hot), 48 Hz (ss_cold), 17 Hz
  (ss_hot) in the 34 dB range; 8.5 times lower in the 14 dB range. The 30 Hz of the plan was a droop
  budget; the droop that matters is the saturated current over a 4-bit run, I_max x 200 us / C_F,
  at most 4.5 mV in 64 mV.

## Settle switch

The old lvt pMOS switch had a diffusion on `sn` in the `fb` well. The new switch is two devices in
series, `sn` - MSA - `ms` - MSP - `fb`: MSA an nfet_01v8 0.42/0.15 in the vcm p-well, gate `settle`;
MSP a pfet_01v8_lvt 0.84/0.35 in an n-well on vdd, gate `settle_b`. MSA turns off one inverter delay
before MSP, so MSP's charge lands on `ms`, not `sn`. No device on `fb` leaks into `sn` when out rails
low: an nMOS from `pm` or `sn` to `fb` with its gate at 0 V conducts pA once `fb` falls to 0 V.

## Overload

While out is railed low the loop is open, `sn` rises 10 to 80 mV above vcm, and the element moves
charge out of `sn` at its ones-direction current. That current is bounded: I_max plus the leakage
of `pm`'s junction into the `fb` well, 3 to 4 pA at ff_hot with `sn` 30 to 80 mV above vcm (scratch).
A 300 us burst leaves out 25 to 47 mV above vcm at ff_hot (scratch, whole chain, two trial sizes);
it then returns at the zeros-direction I_max, within about 2 ms. Recovery time grows with the burst's
length (the charge is about I x T), so a lasting overload blinds the receiver for about as long as it
lasted, up to the point where the baseline has moved the whole swing.

## Threshold and hysteresis

One vth for both ranges, placed for the rested and the drifted state:

- rested: zeros at vcm (plus the settle switch's injection), ones at vcm - S, where S is the data
  swing at out;
- drifted (after balanced traffic, symmetric element): zeros at + S/2, ones at - S/2 plus the droop.

With the trip points at vth +- h/2 and sigma the rss of the untrimmed offsets at out (op-amp
offset, which the element passes at unity DC gain, the comparator's offset, and the element's
imbalance), each side keeps 3 sigma if S/2 - droop >= h + 6 sigma. With h about 9 mV and sigma
about 2.5 mV that needs S >= about 50 mV. At 20 mV and ff_hot the chain converts 1.28 mV (the
detector loaded by the PGA), S = 64 mV: margin of about 4 mV a side beyond 3 sigma. vth moves from
vcm - 28 mV to vcm - 15 mV (scratch, ff_hot and ss_hot, 100 ms of 1010 then 11110000: ones at
-31.4 to -32.3 mV, zeros +31.5 to +32.3 mV, 0 errors with vth = vcm - 15 mV).

Large swings saturate the element both ways, so the baseline is then set by the two directions'
imbalance: it drifts until the weaker side's level comes within about one knee (30 to 40 mV) of vcm.
If the ones direction is the stronger one, the ones end near vcm - 40 mV, still below vth - h/2.

## Ranges

- 34 dB: from 20 mV up; through clipping (out rails at 0 V below) to be measured, aiming beyond the
  14 dB range's start.
- 14 dB: from the amplitude where S >= 50 mV at the weakest corner (about 60 mV at ff_hot by square
  law) up to 100 mV.
- Both measured at every corner from rest and after traffic, stated in the pin table, and held as
  decode rows at each range's stated ends.

## THD

The element's current at +-0.2 V is at most I_max (2.6 pA) against the feedback capacitor's 5.9 nA at
5 kHz in the 14 dB range: its distortion lies near -70 dBc or below. A symmetric element does not move
the tone's baseline; an imbalance dI does, by about dI x pi x A / (2 I_max) (A the tone's amplitude),
about 45 mV for a 14 % imbalance. The THD bench records once the baseline is steady.

## Benches and rows to add (project rows, every corner)

- traffic: 100 ms of 1010 at 20 mV (34 dB), then the pattern; the detector enters as its Thevenin
  equivalent with the conversion measured in the whole chain at the same corner in the same run;
  prints errors, each side's margin from vth, and the baseline's change over the last 5 ms.
- overload: 100 mV for 300 us (34 dB), the 20 mV pattern 2 ms after the burst ends; the whole chain.
- spans: decode rows at each range's stated ends, from rest and after traffic.
- comparator hysteresis over 30 mismatch samples at ff_hot (make target, recorded).

## Known costs and open points

- 18 devices replace 3; two deep n-well pockets in the layout.
- The isolated wells' junctions to the deep n-well are not in the netlist: the kit's diode models
  (pw2dn, and ps2dn with a biased anode) give a wrong operating point in ngspice (a 100 um^2 pw2dn
  with its anode at 0.45 V through 20 kOhm moves that node by 41 mV, with 1.3 pA through the diode
  itself). Their leakage (pA) lands on vcm (20 kOhm) and on fb (the follower), and their capacitance
  (tens of fF) on fb beside its 1 pF load and on vcm.
- I_max falls to about 1 pA at ss_hot, where leakage of the `pm` junction is a larger share: the
  imbalance there is the largest.
