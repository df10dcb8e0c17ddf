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
| vdd, vss | supply | 1.62 to 1.98 V. **Pulse settle again after any change of vdd**: a supply step after settle can take out past vth, and in the 34 dB range dout then stays high, with no carrier, until the next settle |
| rfin | in | detector gate, biased inside through R_b (about 300 kOhm); AC-couple the matching network with **at most 3 pF** (the settle time rests on it: `bench/rf.inc`) |
| vcm | in | 0.45 V from the host's ladder, up to 20 kOhm; carries the pseudo-resistor's replica current (about 3 nA) and mirror mismatch (under 1 nA) |
| vth | in | threshold, one value for both ranges, **vcm - 20 mV**; up to 20 kOhm |
| ibias | in | 2 uA reference sunk by the host to vss |
| range | in | 1 = 34 dB, for **20 to 100 mV** (out clips above about 40 mV); 0 = 14 dB, for **70 to 100 mV**; CMOS levels |
| settle | in | 1 shorts the PGA feedback and holds the detector gate at its quiet bias; hold it at least 20 us after power-up, after each range change and after any change of vdd |
| dout | out | 1 while the carrier is on; CMOS levels. Inside, it also holds the PGA's DC path in the 34 dB range |

Each range's ends decode from rest, and the 34 dB range's lower end also after 100 ms of traffic at
25, 50 and 75 % ones and 2 ms after a 5 ms, 100 mV burst, with every level at least 13.7 mV from vth:
half the hysteresis plus 3 sigma of the PGA's and comparator's offsets measured with an ideal bias
current (`make mismatch`, doc/mismatch.md). The bias block's own mismatch widens the PGA's output
offset at 85 C, and there 13.7 mV is less than 3 sigma. The 100 ms records feed the PGA from the
detector's conversion measured in the chain, without the carrier. With the carrier resolved through
the detector, every bit of 2 ms of 75 % ones and of the pattern after them decodes with the same
margins (carrier75). These are CI rows at every corner (figures below). Under mismatch they do not yet hold: the held path's
level follows the op-amp's offset, and 30 samples of 75 % ones at ss_hot left 13 samples' ones under
13.7 mV and 8 with errors (doc/mismatch.md, design failure 49, signoff/pending). In the 14 dB range
the DC path still seeks the median of out, because the THD row's tone needs it, so unbalanced traffic
there is not covered (signoff/pending: traffic14_margin). The hold and why it is built as it is are in
doc/hold-design-note.md.

## Results

Every figure below comes from the clean-clone run of `.ci/run` (`make check`, empty HOME, 8 cores) of
2026-12-27 on commit 00e26fc, the last commit that changed a circuit, bench or configuration before
this document's commits. The table is written by `make results` from that run's report.json files; its
tables are also in `build/signoff/sulwick/spec/table.md` and `build/signoff/pga_core/spec/table.md`.
The run column names the configuration and bench. Figures are over the four locked corners (tt 1.8 V
27 C; ss 1.62 V at -40 C and 85 C; ff 1.98 V 85 C) unless the row says typical.

- **extracted core alone**: pga_core (op-amp, bank, switches, pseudo-resistor and its hold) drawn in
  Magic, DRC and LVS clean, from its C-only extraction.
- **extracted core, others schematic**: the whole chain of `sulwick.toml`, with that core and with the
  bias block, the detector and the comparator as schematics (junction areas and labelled wire-load
  estimates); those three blocks have no layout yet.
- **model**: the Verilog-A model, fitted at the same corner from block runs on the same netlists.

The full datasheet, with the curves and the model, is [doc/datasheet.md](doc/datasheet.md).

<!-- results table: written by python3 -m sulwick.results; rerun it rather than edit -->
| row | limit | figure | provenance | run | where | status |
|---|---|---|---|---|---|---|
| gain_34db | >= 33 <= 35 dB | 33.23 to 33.5 dB | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| gain_14db | >= 13 <= 15 dB | 13.96 to 13.97 dB | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| pm_34db | >= 55 deg | 93.91 to 95.46 deg | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| pm_14db | >= 55 deg | 102 to 110.7 deg | extracted core alone | pga_core: pga_ac | worst ff_hot | met |
| gain_34db | >= 33 <= 35 dB | 33.27 to 33.51 dB | extracted core, others schematic | sulwick: gain | worst ff_hot | met |
| gain_14db | >= 13 <= 15 dB | 13.96 to 13.97 dB | extracted core, others schematic | sulwick: gain | worst ff_hot | met |
| pm_34db | >= 55 deg | 99.46 to 100.6 deg | extracted core, others schematic | sulwick: loop | worst tt | met |
| pm_14db | >= 55 deg | 93.37 to 100.5 deg | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| thd_14db | <= -50 dBc | -75.65 to -68.81 dBc | extracted core, others schematic | sulwick: thd | worst ff_hot | met |
| noise_34db | <= 40 uVrms | 10.24 to 14.56 uVrms | extracted core, others schematic | sulwick: noise | worst ff_hot | met |
| decode_34db_20mv_typical | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | tt | met |
| decode_14db_100mv_typical | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14 | tt | met |
| decode_34db_20mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | worst tt | met |
| decode_14db_100mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14 | worst tt | met |
| decode_34db_20mv_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34 | 8 samples at tt, worst sample 1 | met |
| startup_decode | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: powerup | worst tt | met |
| supply_current | <= 100 uA | 30.03 uA | extracted core, others schematic | sulwick: supply | tt | met |
| model_thd_agreement | <= 3 dB | 0.2362 to 1.495 dB | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot | met |
| vout_rest | <= 5 mV | 0.07994 to 0.2702 mV | extracted core, others schematic | sulwick: supply | worst ff_hot | met |
| tail_vsd | >= 0.15 V | 0.4594 to 1.205 V | extracted core, others schematic | sulwick: gain | worst ss_cold | met |
| rz_headroom | >= 0 V | 0.117 to 0.695 V | extracted core, others schematic | sulwick: loop | worst ss_cold | met |
| decode_34db_settle_carrier_on | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: settle_on | worst tt | met |
| decode_34db_no_settle | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: nosettle | worst tt | met |
| decode_34db_after_traffic | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic | worst tt | met |
| after_traffic_ones_margin | >= 13.7 mV | 26.96 to 48.41 mV | extracted core, others schematic | sulwick: traffic | worst ss_hot | met |
| after_traffic_zeros_margin | >= 13.7 mV | 26.78 to 37.6 mV | extracted core, others schematic | sulwick: traffic | worst ss_cold | met |
| decode_34db_after_traffic_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 1 | met |
| after_traffic_ones_margin_mismatch | >= 13.7 mV | 33.55 to 58.56 mV | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 4 | met |
| after_traffic_zeros_margin_mismatch | >= 13.7 mV | 12.64 to 36.64 mV | extracted core, others schematic | sulwick: traffic | 8 samples at tt, worst sample 2, 1 outside | missed, pending |
| traffic_duty | >= 0.45 <= 0.55 | 0.4885 to 0.5144 | extracted core, others schematic | sulwick: traffic | worst ss_cold | met |
| traffic75_duty | >= 0.7 <= 0.8 | 0.7419 to 0.7561 | extracted core, others schematic | sulwick: traffic75 | worst ss_hot | met |
| traffic25_duty | >= 0.2 <= 0.3 | 0.2559 to 0.2609 | extracted core, others schematic | sulwick: traffic25 | worst ss_cold | met |
| decode_34db_after_traffic75 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic75 | worst tt | met |
| after_traffic75_ones_margin | >= 13.7 mV | 23.69 to 46.95 mV | extracted core, others schematic | sulwick: traffic75 | worst ss_hot | met |
| after_traffic75_zeros_margin | >= 13.7 mV | 28.12 to 40.74 mV | extracted core, others schematic | sulwick: traffic75 | worst ss_cold | met |
| decode_34db_after_traffic75_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 1 | met |
| after_traffic75_ones_margin_mismatch | >= 13.7 mV | 27.14 to 60.06 mV | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 4 | met |
| after_traffic75_zeros_margin_mismatch | >= 13.7 mV | 11.31 to 42.27 mV | extracted core, others schematic | sulwick: traffic75 | 8 samples at tt, worst sample 2, 1 outside | missed, pending |
| decode_34db_after_traffic25 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: traffic25 | worst tt | met |
| after_traffic25_ones_margin | >= 13.7 mV | 38.39 to 53.14 mV | extracted core, others schematic | sulwick: traffic25 | worst ff_hot | met |
| after_traffic25_zeros_margin | >= 13.7 mV | 22.39 to 26.42 mV | extracted core, others schematic | sulwick: traffic25 | worst ss_cold | met |
| rangeswitch_decode | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: rangeswitch | worst tt | met |
| rangeswitch_decode_mismatch | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: rangeswitch | 8 samples at tt, worst sample 1 | met |
| decode_34db_100mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode34_hi | worst tt | met |
| decode_14db_70mv | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: decode14_lo | worst tt | met |
| decode_14db_70mv_ones_margin | >= 13.7 mV | 50.17 to 61.59 mV | extracted core, others schematic | sulwick: decode14_lo | worst ff_hot | met |
| decode_14db_70mv_zeros_margin | >= 13.7 mV | 20.61 to 21.9 mV | extracted core, others schematic | sulwick: decode14_lo | worst ss_hot | met |
| decode_34db_20mv_zeros_margin | >= 13.7 mV | 22.75 to 28.53 mV | extracted core, others schematic | sulwick: decode34 | worst ss_cold | met |
| overload_recovery | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: overload | worst tt | met |
| overload5_recovery | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: overload5 | worst tt | met |
| overload5_ones_margin | >= 13.7 mV | 39.06 to 55.81 mV | extracted core, others schematic | sulwick: overload5 | worst ff_hot | met |
| overload5_zeros_margin | >= 13.7 mV | 19.89 to 23.74 mV | extracted core, others schematic | sulwick: overload5 | worst ss_cold | met |
| decode_34db_carrier75 | <= 0 bits | 0 bits | extracted core, others schematic | sulwick: carrier75 | worst tt | met |
| carrier75_ones_margin | >= 13.7 mV | 28.75 to 49.37 mV | extracted core, others schematic | sulwick: carrier75 | worst ff_hot | met |
| carrier75_zeros_margin | >= 13.7 mV | 22.83 to 29.1 mV | extracted core, others schematic | sulwick: carrier75 | worst ss_cold | met |
| startup_ones_margin | >= 13.7 mV | 34.51 to 53.94 mV | extracted core, others schematic | sulwick: powerup | worst ff_hot | met |
| startup_zeros_margin | >= 13.7 mV | 15.41 to 24.04 mV | extracted core, others schematic | sulwick: powerup | worst ss_cold | met |
| model_thd_close | <= 1.5 dB | 0.2362 to 1.495 dB | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot | met |
| model_baseline | <= 10 mV | 1.616 to 13.42 mV | model against extracted core, others schematic | sulwick: model_thd | worst ss_hot, 1 outside | missed, pending |
| settle_pm | >= 35 deg | 42.15 to 54.23 deg | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| settle_gm | >= 4 dB | 6.232 to 10.82 dB | extracted core, others schematic | sulwick: loop | worst ff_hot | met |
| thd_14db_typical | <= -60 dBc | -71.85 dBc | extracted core, others schematic | sulwick: thd | tt | met (stretch) |
| noise_34db_typical | <= 20 uVrms | 12.57 uVrms | extracted core, others schematic | sulwick: noise | tt | met (stretch) |
<!-- end of results table -->

Verdicts of that run: **SIGNOFF PASS** for `signoff/pga_core.toml` (DRC in Magic and KLayout, LVS, the
four rows on the extracted core, and the planted layout fault); **SIGNOFF OPEN** for
`signoff/sulwick.toml`, 54 of 57 rows met and both planted circuit faults caught. The three rows
missed stand in signoff/pending: the zeros after balanced and after 75 % traffic in sample 2 of 8 at
tt (12.6 and 11.3 mV against 13.7 mV; the held path's level follows the op-amp's offset, design
failure 49), and the model's baseline at ss_hot (13.4 mV against 10 mV, three attempts, design
failure 48). CI took 4641 s (77.4 min) on 8 cores. What is not met or not built stands in
[signoff/pending](signoff/pending), which CI prints. The review findings and what shows each are in [doc/design_review.rst](doc/design_review.rst).
The design notes of the DC path are [doc/in-use-design-note.md](doc/in-use-design-note.md) and
[doc/hold-design-note.md](doc/hold-design-note.md). Design failures met on the way, with cause and fix,
are in [doc/design-failures.md](doc/design-failures.md).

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
  `signoff run` on every configuration in `signoff/`, then prints the pending list. The clean-clone run
  of 2026-12-27 on 00e26fc took 77.4 minutes on 8 cores (signoff/pending: ci_time).
- `make BENCH [CORNER=ss_cold]`: one bench at one corner while designing, through `signoff sim`.
  The chain benches are gain, loop, thd, noise, decode34, decode14, decode34_hi, decode14_lo,
  powerup, supply, settle_on, nosettle, rangeswitch, traffic, traffic75, traffic25, overload,
  overload5, carrier75 and model_thd. The block benches are bias_dc, envdet_tran, opamp_ac, pga_ac, pga_hd,
  dcpath and comparator_dc.
- `make netlists`: the xschem leaves into `build/xschem/`. `make schematics-png` draws each leaf into
  `doc/schematics/`.
- `make model`: the Verilog-A model into `build/model/sulwick.osdi` (OpenVAF).
- `make layout`: pga_core drawn into `build/layout/`. `make layout-png` writes its picture.
- `make spans`, `make mismatch`, `make traffic-mismatch`, `make crossings`, `make spots`,
  `make resolution`, `make tolerance`: the design runs outside CI, recorded in doc/spans.md,
  doc/mismatch.md, doc/crossings.md, doc/spots.md and doc/resolution.md.
- `make sweeps`: the model fitted at each corner, then its long records (margins against traffic
  duty, recovery against burst length and amplitude, the amplitude sweep), each beside the transistor
  row of the same corner from a signoff run folder (`TRANSISTORS=`), written to doc/model-records.md.
- `make plots`: the datasheet's curves at typical into `doc/plots/`.
- `make results [RESULTS=build/signoff]`: the results tables of this README and the datasheet from the
  report.json files of the last signoff runs.

## Files

| path | what |
|---|---|
| `xschem/` | leaves, one block a schematic with its symbol: `bias`, `envdet`, `opamp`, `pga_core` (holds `opamp`), `comparator`; the reason for each size beside its device; `export_png.py` draws them |
| `model/` | `sulwick.va`, the Verilog-A model; `pga_tone.sp` and `decode.sp`, its decks |
| `layout/` | `pga_core.tcl`, the Magic script that draws pga_core; `render_png.py` for its picture |
| `netlist/sulwick.spice` | the top level: `sulwick` (the IP's pins) and `sulwick_chain` (out and fb apart, for the loop bench and the bench's 1 pF load) |
| `bench/` | plain ngspice decks: the rows' benches, the shared host, RF and PGA-alone parts, block benches; `traffic.sh`, the traffic command bench; `half_step.sh`, a decode deck at its step and at half of it; design-run configurations |
| `sulwick/` | Python product code: THD (coherent DFT), noise integration, bit decoding, the model's fit (`fit.py`), the model_thd command bench, the model's long records (`sweep.py`), the curves (`plots.py`), the results tables (`results.py`), `demo.py` |
| `tests/` | pytest tests of that code; `tests/cases/` holds hand-written bad records; `tests/faults/` the planted faults |
| `signoff/` | `sulwick.toml` (kind models), `pga_core.toml` (kind analog), the locked copy `sulwick.limits.toml`, `pending` |
| `doc/` | datasheet, review table, design notes (the DC path, its hold), spans, spots, mismatch, crossings, the benches' step and tolerance, model records, design failures, plots, schematics |

The op-amp follows the two-stage Miller topology of "A 180 nm Low-Cost Operational Amplifier for IoT
Applications" (IEEE ETCM 2021), section II. Its triode nulling resistor's gate comes from a replica of
the second stage.
