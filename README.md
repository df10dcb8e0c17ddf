# Sulwick: wake-up receiver baseband IP (SKY130)

Sulwick turns an on-off-keyed 10 MHz carrier of 20 to 100 mV peak, at its detector gate, into a clean
data bit for a battery-powered sensor node that keeps its radio off until this path sees its pattern.
A subthreshold nMOS envelope detector with a matched replica feeds a switched 34/14 dB capacitive PGA
built on a two-stage Miller op-amp whose triode nulling resistor tracks the second stage. The
PGA's DC path is a bias-tracked nMOS pseudo-resistor that saturates at a few pA. In the 34 dB range it
holds while the carrier is on (dout = 1), so the carrier-off level sets the baseline whatever the
traffic's duty, and an overload moves no charge. A hysteresis comparator against a threshold pin makes
the bit, and cascoded mirrors distribute a 2 uA reference. 1.62 to 1.98 V, -40 to 85 C, about 30 uA.

```
  50 ohm + L-match (bench)        vcm (pin, 0.45 V)                       vth (pin)
        |  DC block <= 3 pF           |                                       |
      rfin ---+                       |                                       |
              v                       v                                       v
        +-----------+  vdet  +---------------------------------+  out  +------------+
        |  envdet   |------->| pga_core                        |------>| comparator |-+-> dout
        | M_D, M_R, |        |  A/B/F MIM bank, B moved by TGs |  (fb) | lvt pair,  | |
        | settle    |        |  opamp: lvt pair, Miller Cc,    |       | cross-     | |
        | blanking  |        |  tracking triode Rz, follower   |       | coupled    | |
        +-----------+        |  pseudo-R held by dout (34 dB)  |<------+------------+-+
              ^              +---------------------------------+  dout  +------------+
              |                  ^ range       ^ settle                      ^
   ibias ---> bias: cascoded mirrors -> isrc_rep, isnk_rep, isnk_det (1 uA), isnk_amp (2 uA), isnk_cmp (1 uA)
```

## Pins

| pin | dir | meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfin | in | detector gate, biased inside through R_b (about 300 kOhm); AC-couple the matching network with **at most 3 pF** (the settle time rests on it: `bench/rf.inc`) |
| vcm | in | 0.45 V from the host's ladder, up to 20 kOhm; carries the pseudo-resistor's replica current (about 3 nA) and mirror mismatch (under 1 nA) |
| vth | in | threshold, one value for both ranges, **vcm - 20 mV**; up to 20 kOhm |
| ibias | in | 2 uA reference sunk by the host to vss |
| range | in | 1 = 34 dB, for **20 to 100 mV** (out clips above about 40 mV); 0 = 14 dB, for **70 to 100 mV**; CMOS levels |
| settle | in | 1 shorts the PGA feedback and holds the detector gate at its quiet bias; hold it at least 20 us after power-up and after each range change |
| dout | out | 1 while the carrier is on; CMOS levels. Inside, it also holds the PGA's DC path in the 34 dB range |

Each range's ends decode from rest, and the 34 dB range's lower end also after 100 ms of traffic at
25, 50 and 75 % ones and 2 ms after a 5 ms, 100 mV burst, with every level at least 13.7 mV from vth:
half the hysteresis plus 3 sigma of the untrimmed offsets (`make mismatch`, doc/mismatch.md). These
are CI rows at every corner (figures below). In the 14 dB range the DC path still seeks the median of
out, because the THD row's tone needs it, so unbalanced traffic there is not covered
(signoff/pending: traffic14_margin). The hold and why it is built as it is are in
doc/hold-design-note.md.

## Results

Every figure below comes from the CI run of 2026-12-25 on commit 8ca6ee7 (`make check` on a clean
clone, 1149 s on 8 cores). Its tables are `build/signoff/sulwick/spec/table.md` and
`build/signoff/pga_core/spec/table.md`; the run column names the configuration and bench. Figures are
worst over the four locked corners (tt 1.8 V 27 C; ss 1.62 V at -40 C and 85 C; ff 1.98 V 85 C)
unless the row says typical.

- **extracted**: pga_core (op-amp, bank, switches, pseudo-resistor) drawn in Magic, DRC and LVS clean,
  from its C-only extraction. In `sulwick.toml` the whole chain runs with this core and with the bias
  block, detector and comparator as schematics (junction areas and labelled wire-load estimates);
  those blocks have no layout.
- **model**: the Verilog-A model, fitted at the same corner from block runs on the same netlists.

The full datasheet, with the curves and the model, is [doc/datasheet.md](doc/datasheet.md).

| row | limit | figure | provenance | run | where | status |
|---|---|---|---|---|---|---|
| gain, 34 dB, 5 kHz, core alone | 34 +- 1 dB | 33.89 to 33.95 dB | extracted | pga_core: pga_ac | ss_hot worst | met |
| gain, 14 dB, 5 kHz, core alone | 14 +- 1 dB | 13.97 dB | extracted | pga_core: pga_ac | ff_hot worst | met |
| phase margin, 34 dB, core alone, 1.3 pF | >= 55 deg | 94.8 deg | extracted | pga_core: pga_ac | ff_hot | met |
| phase margin, 14 dB, core alone, 1.3 pF | >= 55 deg | 102.1 deg | extracted | pga_core: pga_ac | ff_hot | met |
| gain, 34 dB / 14 dB, in the chain | 34 +- 1 / 14 +- 1 dB | 33.91 / 13.96 dB | extracted | sulwick: gain | ss_hot / ff_hot | met |
| phase margin, 34 dB / 14 dB, comparator + 1 pF | >= 55 deg | 99.6 / 93.4 deg | extracted | sulwick: loop | tt / ff_hot | met |
| THD, 0.4 Vpp out, 5 kHz, 14 dB, at the steady baseline | <= -50 dBc | -68.8 dBc | extracted | sulwick: thd | ff_hot | met |
| THD stretch, typical | <= -60 dBc | -71.6 dBc | extracted | sulwick: thd | tt | met (stretch) |
| input noise 200 Hz to 40 kHz, 34 dB | <= 40 uVrms | 14.6 uVrms | extracted | sulwick: noise | ff_hot | met |
| noise stretch, typical | <= 20 uVrms | 12.6 uVrms | extracted | sulwick: noise | tt | met (stretch) |
| decode 20 mV, 34 dB, typical | 0 errors | 0 (eye 71.8 mV) | extracted | sulwick: decode34 | tt | met |
| decode 100 mV, 14 dB, typical | 0 errors | 0 (eye 155.2 mV) | extracted | sulwick: decode14 | tt | met |
| decode 20 mV, 34 dB | 0 errors | 0 (eye 61.5 mV) | extracted | sulwick: decode34 | every corner | met |
| decode 100 mV, 14 dB | 0 errors | 0 (eye 140.6 mV) | extracted | sulwick: decode14 | every corner | met |
| decode 20 mV, 8 mismatch samples | 0 errors | 0 in every sample | extracted | sulwick: decode34 | tt | met |
| start-up: 0 V ramp, settle, 20 mV pattern | 0 errors | 0 (eye 55.5 mV) | extracted | sulwick: powerup | every corner | met |
| supply current, typical | <= 100 uA | 30.0 uA | extracted | sulwick: supply | tt | met |
| model THD against transistor THD | <= 3 dB | 0.28 / 1.15 / 2.94 / 0.28 dB | model against extracted | sulwick: model_thd | tt / ss_cold / ss_hot / ff_hot | met |
| project: \|out - vcm\| at rest (R7) | <= 5 mV | 0.24 mV | extracted | sulwick: supply | ff_hot | met |
| project: op-amp tail V_SD (R6) | >= 0.15 V | 0.46 V | extracted | sulwick: gain | ss_cold | met |
| project: Rz gate headroom (R5) | >= 0 V | 0.117 V | extracted | sulwick: loop | ss_cold | met |
| project: settle with the carrier on | 0 errors | 0 | extracted | sulwick: settle_on | every corner | met |
| project: pattern from DC, no settle | 0 errors | 0 | extracted | sulwick: nosettle | every corner | met |
| project: 20 mV pattern after 100 ms of balanced data | 0 errors | 0 | extracted | sulwick: traffic | every corner | met |
| project: the same, ones / zeros from vth | >= 13.7 mV | 19.4 / 42.8 mV | extracted | sulwick: traffic | ff_hot | met |
| project: 14 -> 34 dB at idle, settle, 20 mV pattern (R3) | 0 errors | 0 | extracted | sulwick: rangeswitch | every corner | met |
| project: the same, 8 mismatch samples | 0 errors | 0 in every sample | extracted | sulwick: rangeswitch | tt | met |
| project: 34 dB range's upper end, 100 mV | 0 errors | 0 (zeros 19.2 mV from vth) | extracted | sulwick: decode34_hi | every corner | met |
| project: 14 dB range's lower end, 70 mV | 0 errors | 0 | extracted | sulwick: decode14_lo | every corner | met |
| project: the same, ones / zeros from vth | >= 13.7 mV | 56.0 / 14.7 mV | extracted | sulwick: decode14_lo | ff_hot / ss_hot | met |
| project: 20 mV pattern from rest, zeros from vth | >= 13.7 mV | 20.3 mV | extracted | sulwick: decode34 | ss_hot | met |
| project: 100 mV burst of 300 us, 20 mV pattern 2 ms later | 0 errors | 0 (out 6.35 to 7.77 mV above vcm at 2 ms) | extracted | sulwick: overload | every corner | met |
| project: settle-mode loop, phase / gain margin | >= 35 deg / 4 dB | 42.4 deg / 6.3 dB | extracted | sulwick: loop | ff_hot | met |

Verdict of that run: **SIGNOFF PASS** for `signoff/pga_core.toml` (DRC in Magic and KLayout, LVS,
the four rows on the extracted core, and the planted layout fault) and **SIGNOFF PASS** for
`signoff/sulwick.toml` (32 of 32 spec items and both planted circuit faults). The planted faults are caught: the layout fault by LVS, the feedback
group F of three units by gain_34db, and the bias block's narrow reference by supply_current. The
crossing corners beyond the locked four were run once outside CI: [doc/crossings.md](doc/crossings.md).
What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints. The review
findings and what shows each are in [doc/design_review.rst](doc/design_review.rst). The design note of
the DC path is [doc/in-use-design-note.md](doc/in-use-design-note.md). Design failures met on the way,
with cause and fix, are in [doc/design-failures.md](doc/design-failures.md).

![decode at typical](doc/plots/decode_tt.png)

*The whole chain at tt (chain): envelope, vdet, out against vth, and dout. Left: 20 mV in the 34 dB
range. Right: 100 mV in the 14 dB range. Made by `make demo`.*

![pga_core layout](doc/plots/pga_core_layout.png)

*pga_core as drawn by `layout/pga_core.tcl`, 208 x 114 um: op-amp on the left, the common-centroid
capacitor bank with its dummy ring on the right, the DC path's deep n-well along the top with the
hold's clamp at its left end, and the hold's logic and gates in a row under the pMOS sources at the top
left. Made by `make layout-png`.*

## Sign-off

The project needs `signoff`, the sign-off tool installed on this kind of machine (`signoff help`). It
judges every row of the specification over the locked corners and mismatch from the project's own
benches; nothing in this repository wraps or re-checks what it checks. Its last line is the verdict:
**only SIGNOFF PASS is signed off.** SIGNOFF OPEN means that all that fails stands in
signoff/pending; SIGNOFF FAIL or ERROR fails CI.

## Commands

On a fresh machine of this kind (ngspice, xschem, Magic, KLayout, signoff and the SKY130 kit under
`$PDK_ROOT`):

- `make demo`: the main job. It netlists the leaves and draws the core, runs the whole chain at
  typical in both ranges (decode34 and decode14 at tt), prints the sent and decoded bits and writes
  `build/demo/decode_tt.png`.
- `make test`: the tests of the Python measurement code (pytest).
- `make check`: **the test command that CI runs** (`.ci/run` calls it). It runs the tests, then
  `signoff run` on every configuration in `signoff/`, then prints the pending list. It took 1149 s on
  8 cores.
- `make BENCH [CORNER=ss_cold]`: one bench at one corner while designing, through `signoff sim`.
  The chain benches are gain, loop, thd, noise, decode34, decode14, decode34_hi, decode14_lo,
  powerup, supply, settle_on, nosettle, rangeswitch, traffic, traffic75, traffic25, overload,
  overload5 and model_thd. The block benches are bias_dc, envdet_tran, opamp_ac, pga_ac, pga_hd,
  dcpath and comparator_dc.
- `make netlists`: the xschem leaves into `build/xschem/`. `make schematics-png` draws each leaf into
  `doc/schematics/`.
- `make model`: the Verilog-A model into `build/model/sulwick.osdi` (OpenVAF).
- `make layout`: pga_core drawn into `build/layout/`. `make layout-png` writes its picture.
- `make spans`, `make mismatch`, `make traffic-mismatch`, `make crossings`, `make spots`: the design
  runs outside CI, recorded in doc/spans.md, doc/mismatch.md, doc/crossings.md and doc/spots.md.
- `make sweeps`: the model fitted at each corner, then its long records (amplitude sweep, the
  pattern after 1 s of traffic, recovery against overload), recorded in doc/model-records.md.
- `make plots`: the datasheet's curves at typical into `doc/plots/`.

## Files

| path | what |
|---|---|
| `xschem/` | leaves, one block a schematic with its symbol: `bias`, `envdet`, `opamp`, `pga_core` (holds `opamp`), `comparator`; the reason for each size beside its device; `export_png.py` draws them |
| `model/` | `sulwick.va`, the Verilog-A model; `pga_tone.sp` and `decode.sp`, its decks |
| `layout/` | `pga_core.tcl`, the Magic script that draws pga_core; `render_png.py` for its picture |
| `netlist/sulwick.spice` | the top level: `sulwick` (the IP's pins) and `sulwick_chain` (out and fb apart, for the loop bench and the bench's 1 pF load) |
| `bench/` | plain ngspice decks: the rows' benches, the shared host, RF and PGA-alone parts, block benches; `traffic.sh`, the traffic command bench; design-run configurations |
| `sulwick/` | Python product code: THD (coherent DFT), noise integration, bit decoding, the model's fit (`fit.py`), the model_thd command bench, the model's long records (`sweep.py`), the curves (`plots.py`), `demo.py` |
| `tests/` | pytest tests of that code; `tests/cases/` holds hand-written bad records; `tests/faults/` the planted faults |
| `signoff/` | `sulwick.toml` (kind models), `pga_core.toml` (kind analog), the locked copy `sulwick.limits.toml`, `pending` |
| `doc/` | datasheet, review table, design notes (the DC path, its hold), spans, spots, mismatch, crossings, model records, design failures, plots, schematics |

The op-amp follows the two-stage Miller topology of "A 180 nm Low-Cost Operational Amplifier for IoT
Applications" (IEEE ETCM 2021), section II. Its triode nulling resistor's gate comes from a replica of
the second stage.
