# Sulwick: wake-up receiver baseband IP (SKY130)

Sulwick turns an on-off-keyed 10 MHz carrier of 20 to 100 mV peak, at its detector gate, into a clean
data bit for a battery-powered sensor node that keeps its radio off until this path sees its pattern.
A subthreshold nMOS envelope detector with a matched replica feeds a switched 34/14 dB capacitive PGA
built on a two-stage Miller op-amp whose triode nulling resistor tracks the second stage; a
hysteresis comparator against a threshold pin makes the bit, and cascoded mirrors distribute a 2 uA
reference. 1.62 to 1.98 V, -40 to 85 C, about 30 uA.

```
  50 ohm + L-match (bench)        vcm (pin, 0.45 V)                       vth (pin)
        |  DC block <= 3 pF           |                                       |
      rfin ---+                       |                                       |
              v                       v                                       v
        +-----------+  vdet  +---------------------------------+  out  +------------+
        |  envdet   |------->| pga_core                        |------>| comparator |---> dout
        | M_D, M_R, |        |  A/B/F MIM bank, B moved by TGs |  (fb) | lvt pair,  |
        | settle    |        |  opamp: lvt pair, Miller Cc,    |       | cross-     |
        | blanking  |        |  tracking triode Rz, follower   |       | coupled    |
        +-----------+        |  pseudo-R, settle switch        |       | loads      |
              ^              +---------------------------------+       +------------+
              |                  ^ range       ^ settle                      ^
   ibias ---> bias: cascoded mirrors -> isrc_rep, isnk_rep, isnk_det (1 uA), isnk_amp (2 uA), isnk_cmp (1 uA)
```

## Pins

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfin | in | detector gate, biased inside through R_b (about 300 kOhm); AC-couple the matching network with **at most 3 pF** (the settle time below rests on it: `bench/rf.inc`) |
| vcm | in | 0.45 V from the host's ladder, up to 20 kOhm; carries only mirror mismatch (under 1 nA at every corner) |
| vth | in | threshold, one value for both ranges, vcm - 28 mV; up to 20 kOhm |
| ibias | in | 2 uA reference sunk by the host to vss |
| range | in | 1 = 34 dB (20 to about 30 mV), 0 = 14 dB (about 45 to 100 mV); CMOS levels |
| settle | in | 1 shorts the PGA feedback and holds the detector gate at its quiet bias; hold it at least 20 us after power-up and after each range change |
| dout | out | 1 while the carrier is on; CMOS levels |

## Results

Only schematic figures exist yet: the core is not drawn, and there is no model. Every figure below is
**schematic** (the xschem leaves with junction areas and labelled wire-load estimates) and comes from
`signoff run signoff/sulwick.toml` of 2026-12-25, the run that `.ci/run` makes (its table is
`build/signoff/sulwick/spec/table.md`). Worst over the four locked corners (tt 1.8 V 27 C; ss 1.62 V
-40 C and 85 C; ff 1.98 V 85 C) unless the row says typical.

| row | limit | figure (schematic) | where | status |
|---|---|---|---|---|
| gain, 34 dB range, 5 kHz | 34 +- 1 dB | 33.83 to 33.87 dB | ff_hot worst | met on the schematic; extracted core not drawn |
| gain, 14 dB range, 5 kHz | 14 +- 1 dB | 13.96 to 13.97 dB | ff_hot worst | met on the schematic; extracted core not drawn |
| phase margin, 34 dB, comparator + 1 pF | >= 55 deg | 98.3 deg | ff_hot | met on the schematic |
| phase margin, 14 dB, comparator + 1 pF | >= 55 deg | 105.6 deg | ff_hot | met on the schematic |
| THD, 0.4 Vpp out, 5 kHz, 14 dB | <= -50 dBc | -64.2 dBc | ff_hot | met |
| THD stretch, typical | <= -60 dBc | -89.0 dBc | tt | met (stretch) |
| input noise 200 Hz to 40 kHz, 34 dB | <= 40 uVrms | 16.5 uVrms | ff_hot | met |
| noise stretch, typical | <= 20 uVrms | 14.4 uVrms | tt | met (stretch) |
| decode 20 mV, 34 dB, typical | 0 errors | 0 (eye 70.2 mV) | tt | met |
| decode 100 mV, 14 dB, typical | 0 errors | 0 (eye 151 mV) | tt | met |
| decode 20 mV, 34 dB | 0 errors | 0 (eye 60.6 mV) | every corner | met |
| decode 100 mV, 14 dB | 0 errors | 0 (eye 133.7 mV) | every corner | met |
| decode 20 mV, 8 mismatch samples | 0 errors | 0 in every sample | tt | met |
| start-up: 0 V ramp, settle, 20 mV pattern | 0 errors | 0 (eye 60.6 mV) | every corner | met |
| supply current, typical | <= 100 uA | 29.9 uA | tt | met |
| model THD against transistor THD | <= 3 dB | no figure | | pending: no model yet |
| project: \|out - vcm\| at rest (R7) | <= 5 mV | 0.22 mV | ff_hot | met |
| project: op-amp tail V_SD (R6) | >= 0.15 V | 0.46 V | ss_cold | met |
| project: Rz gate headroom (R5) | >= 0 V | 0.097 V | ss_cold | met |
| project: settle pulsed with the carrier on | 0 errors | 0 | every corner | met |
| project: pattern with no settle pulse, from DC | 0 errors | 0 | every corner | met |
| project: pattern after 20 ms of balanced data | 0 errors | 0 (ones 4.9 mV from vth) | ff_hot | met, thin: see signoff/pending |
| project: 14 -> 34 dB at idle, settle, 20 mV pattern (R3) | 0 errors | 0 (eye 60.6 mV) | every corner | met |
| project: the same, 8 mismatch samples | 0 errors | 0 in every sample (eye 69.7 to 70.8 mV) | tt | met |

Verdict of that run: **SIGNOFF OPEN** (21 of 22 spec items passed; the model agreement row has no
bench yet). The crossing corners beyond the locked four (fast and hot at low supply, fast and cold,
passives against transistors) were run once outside CI: [doc/crossings.md](doc/crossings.md). What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints.
The review findings and what shows each are in [docs/review.md](docs/review.md); design failures met
on the way, with cause and fix, in [doc/design-failures.md](doc/design-failures.md).

![decode at typical](doc/plots/decode_tt.png)

*The whole chain at tt, schematic: envelope, vdet, out against vth, dout; 20 mV in the 34 dB range
(left) and 100 mV in the 14 dB range (right). Made by `make demo`.*

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`). It
judges every row of the specification over the locked corners and mismatch from the project's own
benches; nothing in this repository wraps or re-checks what it checks. Its last line is the verdict:
**only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that all that fails stands in
signoff/pending; SIGNOFF FAIL or ERROR fails CI.

## Commands

On a fresh machine of this kind (ngspice, xschem, signoff and the SKY130 kit under `$PDK_ROOT`):

- `make demo`: the main job. Netlists the leaves, runs the whole chain at typical in both ranges
  (decode34 and decode14 at tt), prints the sent and decoded bits and writes
  `build/demo/decode_tt.png`.
- `make test`: the tests of the Python measurement code (pytest).
- `make check`: **the test command that CI runs** (`.ci/run` calls it): the tests, then `signoff run`
  on every configuration in `signoff/`, then the pending list. 432 s on 8 cores.
- `make BENCH [CORNER=ss_cold]`: one bench at one corner while designing, through `signoff sim`
  (gain, loop, thd, noise, decode34, decode14, powerup, supply, settle_on, nosettle, rangeswitch,
  traffic; the block benches bias_dc,
  envdet_tran, opamp_ac, pga_ac, comparator_dc).
- `make netlists`: the xschem leaves into `build/xschem/`.
- `make crossings`: each block's shortest bench and the 20 mV decode at the crossing corners of
  `bench/crossings.toml`, outside CI.

## Files

| path | what |
|---|---|
| `xschem/` | leaves, one block a schematic with its symbol: `bias`, `envdet`, `opamp`, `pga_core` (holds `opamp`), `comparator`; the reason for each size beside its device |
| `netlist/sulwick.spice` | the top level: `sulwick` (the IP's pins) and `sulwick_chain` (out and fb apart, for the loop bench and the bench's 1 pF load) |
| `bench/` | plain ngspice decks: the rows' benches, the shared host, RF and PGA-alone parts, block benches |
| `sulwick/` | Python product code run as the decks' post scripts: THD (coherent DFT), noise integration, bit decoding; `demo.py` |
| `tests/` | pytest tests of that code; `tests/cases/` holds hand-written bad records |
| `signoff/` | `sulwick.toml` (kind models), the locked copy `sulwick.limits.toml`, `pending` |
| `doc/` | review table, design failures, plots |

The op-amp follows the two-stage Miller topology of "A 180 nm Low-Cost Operational Amplifier for IoT
Applications" (IEEE ETCM 2021), section II, with a triode nulling resistor whose gate comes from a
replica of the second stage.
