# Decode spot runs

The runs below are of the chain before the DC path's hold and before vth moved to vcm - 20 mV
(commit 3983d33). They were not rerun on the held path.

The two ranges overlap only from 70 to 100 mV, so between 20 and 70 mV decoding rests on the 34 dB
range, which clips above about 40 mV (doc/spans.md). We check this on transistors at three spots,
35, 45 and 60 mV peak at the detector gate, in both ranges and at every locked corner. These runs
stand beside the model's amplitude sweep.

## Runs

`make spots` (configuration `bench/spots.toml`, outside CI) runs the decode decks `bench/decode34.sp`
and `bench/decode14.sp` as they are. Each row's `at = {vgpk = [...]}` sets the amplitude after the
deck's own value. Each run settles the chain, then sends the pattern 11110000 at 20 kb/s, and
`python3 -m sulwick.decode` judges dout.

The runs are those of 2026-12-25 at commit 57041d2. pga_core is its C-only extraction from Magic, and
bias, envdet and comparator are their xschem schematics. Each range and corner is one
`signoff sim bench/spots.toml BENCH --corner CORNER --samples 0 -j 1 --out build/spots/BENCH.CORNER`,
four at once. Each of these runs the three amplitudes in turn, in
`build/spots/BENCH.CORNER/spec/BENCH/CORNER_vgpk_AMPLITUDE/`.

- **gate** is the carrier amplitude measured at rfin, which the deck scales to vgpk.
- **ones** and **zeros** are the worst levels of out over the central half of each bit, as margins
  from vth. The ones lie below vth.

## Results

| range | amplitude | corner | gate (mV) | errors | ones (mV) | zeros (mV) | run |
|---|---|---|---|---|---|---|---|
| 34 dB | 35 mV | tt | 35.02 | 0 | 193.8 | 27.0 | `decode34.tt` |
| | | ss_cold | 35.03 | 0 | 210.8 | 22.3 | `decode34.ss_cold` |
| | | ss_hot | 35.02 | 0 | 178.2 | 22.0 | `decode34.ss_hot` |
| | | ff_hot | 35.01 | 0 | 158.2 | 33.6 | `decode34.ff_hot` |
| 34 dB | 45 mV | tt | 45.03 | 0 | 334.7 | 28.0 | `decode34.tt` |
| | | ss_cold | 45.05 | 0 | 359.4 | 23.3 | `decode34.ss_cold` |
| | | ss_hot | 45.03 | 0 | 305.6 | 22.8 | `decode34.ss_hot` |
| | | ff_hot | 45.03 | 0 | 281.6 | 34.7 | `decode34.ff_hot` |
| 34 dB | 60 mV | tt | 60.08 | 0 | 435.2 | 29.0 | `decode34.tt` |
| | | ss_cold | 60.13 | 0 | 435.2 | 24.0 | `decode34.ss_cold` |
| | | ss_hot | 60.07 | 0 | 435.3 | 20.6 | `decode34.ss_hot` |
| | | ff_hot | 60.05 | 0 | 435.3 | 36.0 | `decode34.ff_hot` |
| 14 dB | 35 mV | tt | 35.02 | 0 | 5.0 | 14.9 | `decode14.tt` |
| | | ss_cold | 35.03 | 0 | 5.6 | 14.5 | `decode14.ss_cold` |
| | | ss_hot | 35.02 | 0 | 3.6 | 14.4 | `decode14.ss_hot` |
| | | ff_hot | 35.02 | 0 | 2.4 | 15.3 | `decode14.ff_hot` |
| 14 dB | 45 mV | tt | 45.04 | 0 | 18.5 | 15.1 | `decode14.tt` |
| | | ss_cold | 45.06 | 0 | 19.4 | 14.7 | `decode14.ss_cold` |
| | | ss_hot | 45.04 | 0 | 15.8 | 14.5 | `decode14.ss_hot` |
| | | ff_hot | 45.03 | 0 | 14.3 | 15.5 | `decode14.ff_hot` |
| 14 dB | 60 mV | tt | 60.10 | 0 | 44.4 | 15.3 | `decode14.tt` |
| | | ss_cold | 60.12 | 0 | 46.2 | 14.8 | `decode14.ss_cold` |
| | | ss_hot | 60.08 | 0 | 39.3 | 14.7 | `decode14.ss_hot` |
| | | ff_hot | 60.07 | 0 | 37.4 | 15.9 | `decode14.ff_hot` |

Every run decodes the pattern with no error. No run failed.

## 34 dB range

The ones clear vth by at least 158 mV, and at 60 mV out clips on the ones (435 mV at every
corner). The zeros' margin hardly moves with amplitude. Its lowest value is 20.6 mV, at ss_hot and
60 mV.

## 14 dB range below its span

All three spots lie below the 14 dB range's span of 70 to 100 mV.

- At 35 mV the pattern still decodes with no error at every corner, but the ones clear vth by only
  2.4 to 5.6 mV. This is well under the 13.7 mV that the span rows require, which allows for the
  hysteresis and the untrimmed offsets (doc/spans.md). The first edge also comes late, 2.5 to
  5.6 us after the bit's start, against 0.6 to 1.2 us in the 34 dB range.
- At 45 mV there are no errors, and the ones clear vth by 14.3 mV (ff_hot) to 19.4 mV (ss_cold).
- At 60 mV the ones clear vth by 37 mV or more.

The zeros' margin in this range is 14.4 to 15.9 mV at every amplitude and corner.
