# Step and tolerance of the carrier-resolved benches

The benches that carry the 10 MHz carrier through the detector (decode34 and the other decode decks,
powerup, overload and carrier75) run at a maximum step of 4 ns, 25 points a carrier period, and at the
tolerances of `signoff/sulwick.toml` (reltol 1e-4, abstol 1e-15, gmin 1e-15). This note shows what
each is worth. Halving the step moves no margin by more than 1 mV but one, carrier75's ones at ff_hot,
which move by 1.14 mV. The looser tolerances that ngspice uses by default make out climb under the
carrier where the circuit does not, and reltol 1e-4 is enough only because these benches drive settle
and range through 1 kOhm from ideal sources (`bench/host.inc`): with standard-cell buffers on those
pins out still climbs at reltol 1e-4, so a record counts as resolved when a reltol ten times tighter
moves out by no more than 1 mV, the bound taken for the step. Every run here simulates the extracted
pga_core (C-only) with the bias block, detector and comparator as schematics.

## Halving the step

`make resolution` (`bench/resolution.toml`) runs each deck through `bench/half_step.sh`, once at its
own tstep and once at half of it, in one run folder, at every locked corner. A margin that moves by at
most 1 mV, against the 13.7 mV that the rows hold, counts as resolved; that bound was set before the
runs. decode34 and powerup come from `signoff run bench/resolution.toml -j 7` of 2026-12-27 on commit
ebddbd8. overload and carrier75 come from `signoff sim bench/resolution.toml BENCH --corner C` of the
same day on commit 14cd3c4, because in the first run the script dropped overload's `.endc` and
carrier75 ran past the 30-minute time-out. The benches themselves are the same on both commits.

| bench | corner | errors at 4 / 2 ns | ones from vth at 4 ns | change at 2 ns | zeros from vth at 4 ns | change at 2 ns |
|---|---|---|---|---|---|---|
| decode34 | tt | 0 / 0 | 43.99 mV | -0.03 mV | 25.16 mV | +0.00 mV |
| decode34 | ss_cold | 0 / 0 | 50.67 mV | +0.37 mV | 22.76 mV | -0.15 mV |
| decode34 | ss_hot | 0 / 0 | 40.48 mV | +0.05 mV | 23.14 mV | -0.05 mV |
| decode34 | ff_hot | 0 / 0 | 30.78 mV | +0.38 mV | 28.53 mV | -0.36 mV |
| powerup | tt | 0 / 0 | 47.34 mV | -0.17 mV | 19.11 mV | +0.09 mV |
| powerup | ss_cold | 0 / 0 | 53.94 mV | -0.01 mV | 15.41 mV | +0.03 mV |
| powerup | ss_hot | 0 / 0 | 42.69 mV | +0.25 mV | 19.37 mV | +0.20 mV |
| powerup | ff_hot | 0 / 0 | 34.51 mV | +0.12 mV | 24.04 mV | +0.09 mV |
| overload | tt | 0 / 0 | 47.49 mV | +0.55 mV | 20.91 mV | -0.41 mV |
| overload | ss_cold | 0 / 0 | 51.81 mV | +0.34 mV | 20.19 mV | -0.29 mV |
| overload | ss_hot | 0 / 0 | 41.93 mV | +0.30 mV | 20.84 mV | -0.17 mV |
| overload | ff_hot | 0 / 0 | 37.68 mV | +0.24 mV | 21.62 mV | -0.25 mV |
| carrier75 | tt | 0 / 0 | 42.51 mV | +0.77 mV | 25.38 mV | +0.02 mV |
| carrier75 | ss_cold | 0 / 0 | 49.37 mV | +1.00 mV | 22.83 mV | -0.12 mV |
| carrier75 | ss_hot | 0 / 0 | 38.76 mV | +0.25 mV | 23.24 mV | -0.02 mV |
| carrier75 | ff_hot | 0 / 0 | 28.76 mV | +1.14 mV | 29.10 mV | -0.33 mV |

Every count of errors is the same at both steps. The one change past the bound is carrier75's ones
at ff_hot, +1.14 mV (ss_cold's is +1.00 mV). Read bit by bit, the record's baseline rises 2.1 mV over
the 2 ms of traffic at 4 ns and 1.2 mV at 2 ns (ff_hot), so part of that rise comes from the
integration and shrinks with the step. It moves the ones towards vth, so at 4 ns the row gives the
ones about a millivolt less margin than a finer step would, and the zeros late in the record about a
millivolt more; the zeros' row figure comes from the first zero, before the rise. We keep 4 ns for
CI's time and list the miss (signoff/pending: carrier75_step).

The long traffic and burst records take the detector's conversion from a chain run with a 20 ns
maximum step (`bench/traffic_conv.inc`). There the solver's own step control resolves the carrier:
scratch runs of that deck at tt on 2026-12-27 gave 1.510 mV at 20 ns and 1.508 mV at 4 and at 2 ns.

## Tolerance

With ngspice's default tolerances (reltol 1e-3, abstol 1e-12, gmin 1e-12), a record that resolves
the carrier shows out climbing while the carrier is on. The summing node swings 6.7 mV peak to peak
at 10 MHz, so its capacitances carry a tenth of a microampere of carrier current, and a climb of
0.1 mV/us needs only 14 pA into F's 0.14 pF. That is well inside what the looser tolerances accept.

Scratch runs at tt of 2026-12-27, on a copy of the decode34 run folder (extracted core): 200 us of
the 20 mV carrier from the operating point, settle low, 2 ns steps. Out moved over the carrier's last
175 us by:

| reltol | abstol | gmin | out moved |
|---|---|---|---|
| 1e-3 | 1e-12 | 1e-12 | +27.9 mV |
| 1e-4 | 1e-12 | 1e-15 | +23.0 mV |
| 1e-3 | 1e-15 | 1e-15 | +19.0 mV |
| 1e-4 | 1e-15 | 1e-12 | +0.07 mV |
| 1e-4 | 1e-15 | 1e-15 (the project's) | +0.06 mV |
| 1e-5 | 1e-15 | 1e-15 | +0.25 mV |

So reltol and abstol set the climb, gmin does not, and tightening past the project's tolerances
changes nothing that matters in this bench. With ngspice's defaults the climb was also 23.8 mV with
gear integration at 2 ns and 18.5 mV at 1 ns.

The host's standard cells on settle and range undo that. Scratch runs at tt of 2026-12-27 on the cells
of the decode34 run folder of the clean-clone CI run on c6d2d42 (extracted core): settle and range
each driven by a sky130_fd_sc_hd__buf_2 on vdd, dout into a sky130_fd_sc_hd__inv_1, vcm and vth
through 20 kOhm, 2 uA into ibias; from the operating point, settle high to 20 us, the 20 mV carrier
(19.96 to 19.99 mV peak at rfin) from 30 us, 2 ns steps, trapezoidal. Out's mean over 229 to 230 us
less its mean over 54 to 55 us:

| settle and range driven by | reltol | abstol | out moved |
|---|---|---|---|
| buf_2 | 1e-4 | 1e-15 (the project's) | +11.77 mV |
| buf_2 | 1e-4 | 1e-16 | +11.66 mV |
| buf_2 | 1e-5 | 1e-15 | +0.60 mV |
| buf_2 | 1e-6 | 1e-15 | +0.24 mV |
| 1 kOhm from ideal sources, dout into 10 fF | 1e-4 | 1e-15 (the project's) | +0.16 mV |

With the buffers, reltol 1e-4 fails the tenfold test (11.2 mV between 1e-4 and 1e-5) and 1e-5 passes
it (0.37 mV between 1e-5 and 1e-6); abstol 1e-16 does not remove the climb. Why the cells undo
reltol 1e-4 was not looked into. The project's benches keep 1 kOhm drivers, and there reltol 1e-4
holds (the last row).

`make tolerance` (`bench/tolerance.toml`, `signoff run` of 2026-12-27 on commit c71b0e5) runs
carrier75 with ngspice's defaults at tt and ff_hot:

| corner | errors | ones from vth | zeros from vth | the same at the project's tolerances |
|---|---|---|---|---|
| tt | 0 | 5.2 mV | 48.3 mV | ones 42.5 mV, zeros 25.4 mV |
| ff_hot | 0 | -1.0 mV | 40.6 mV | ones 28.8 mV, zeros 29.1 mV |

The ones drift up towards vth through the traffic: the first ones sit 40.0 mV (tt) and 28.2 mV
(ff_hot) from vth, the last of the traffic 12.0 and 11.9 mV. At the project's tolerances the same
records move the ones 1.7 mV (tt) and 2.2 mV (ff_hot) over the 2 ms.

## The overload record

The overload bench ran at a maximum step of 20 ns, two points a carrier period, before this note.
At 4 ns its pattern after the burst keeps, at tt, the ones 47.5 mV and the zeros 20.9 mV from vth,
against 46.9 and 21.4 mV at 20 ns (`signoff sim signoff/sulwick.toml overload --corner tt` of
2026-12-27 on 9e345ba). The solver's own step control had kept the 20 ns record close. The other
corners at 4 ns are in the table above.
