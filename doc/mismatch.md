# Mismatch spreads and the decode margins

The decode margins rest on three spreads: the PGA's output offset (the op-amp's offset, passed at
unity DC gain by the pseudo-resistor and raised at 85 C by the junctions on the summing node), the
comparator's trip centre, and its hysteresis. We measured each over 30 fixed-seed samples at every
locked corner with `make mismatch` (configuration `bench/mismatch.toml`, outside CI), run of
2026-12-25. The PGA is the extracted core (C-only); the comparator is its schematic. Both benches
take their bias from ideal sinks (2 uA in pga_ac, 1 uA in comparator_dc), so the bias block's own mismatch is
in none of the spreads below.

| corner | out offset, sigma (ideal bias) | comparator centre, sigma | hysteresis, mean | hysteresis, sigma |
|---|---|---|---|---|
| tt | 1.56 mV | 1.50 mV | 9.32 mV | 0.67 mV |
| ss_cold | 1.56 mV | 1.51 mV | 9.82 mV | 0.74 mV |
| ss_hot | 2.17 mV | 1.50 mV | 9.70 mV | 0.63 mV |
| ff_hot | 1.83 mV | 1.49 mV | 8.55 mV | 0.61 mV |

Against the plan's budgets:

- The out offset misses its budget of sigma <= 2 mV at ss_hot (2.17 mV). The other corners meet it.
- The hysteresis stays inside 6 to 12 mV at 3 sigma at ff_hot (6.70 mV at the low end), tt and
  ss_hot. At ss_cold its high end is 12.03 mV, 0.03 mV over.

We did not resize for these two budgets. Instead, the decode margins are derived from the measured
spreads. A level must clear its trip point (vth +- h/2) by 3 sigma of the rss of the two offsets.
Seen from vth, that is h/2 at 3 sigma plus 3 sigma of the offsets:

| corner | h/2 at 3 sigma | 3 sigma of the offsets | needed from vth |
|---|---|---|---|
| tt | 5.7 mV | 6.5 mV | 12.2 mV |
| ss_cold | 6.0 mV | 6.5 mV | 12.5 mV |
| ss_hot | 5.8 mV | 7.9 mV | 13.7 mV |
| ff_hot | 5.2 mV | 7.1 mV | 12.3 mV |

The margin rows of `signoff/sulwick.toml` hold every corner to the worst of these, 13.7 mV. Two
spreads are not in this sum. The bias block's own mismatch widens the PGA's output offset at 85 C,
and there 13.7 mV is less than 3 sigma; no run of the project has yet measured the spreads with the
bias block in place (signoff/pending: offset_budget). The pseudo-resistor's imbalance between its two
halves moves the baseline after traffic, and the traffic rows measure that baseline directly.

## Traffic under mismatch

The spreads above were measured on the circuit before the DC path's hold (commit 3983d33). On the held
path, CI runs 8 fixed-seed samples at tt of the 20 mV pattern after 100 ms of balanced and of 75 %
traffic (rows decode_34db_after_traffic_mismatch and decode_34db_after_traffic75_mismatch with their
margins; README, Results).

`make traffic-mismatch` (configuration `bench/traffic_mismatch.toml`, run by hand as `signoff run
bench/traffic_mismatch.toml -j 4` on 2026-12-26, commit a1bf6df with the gax reroute) ran 30 fixed-seed
samples at ss_hot, the corner with the least ones' margin after 75 % traffic, of 100 ms of 75 % ones
and then the 20 mV pattern in the 34 dB range. Extracted core, the other blocks schematic.

| figure | mean | sigma | worst | samples under 13.7 mV |
|---|---|---|---|---|
| ones below vth | 14.0 mV | 30.6 mV | -55.1 mV (sample 14) | 13 of 30 |
| zeros above vth | 42.2 mV | 15.5 mV | 1.1 mV (sample 2) | 1 of 30 |

Eight samples make errors in the pattern (2 in samples 14, 22, 27 and 28, 8 in sample 4, 1 in sample 2).
In samples 4 and 28 dout hardly rose during the traffic (duty 0.00 and 0.04): the ones had drifted up
to vth and the receiver went deaf. The drift follows each sample's offset: over the first 10 ms of
traffic the ones moved up by 1.9 mV per mV of the first zero's level above vcm (which carries the
op-amp's offset), from -6.6 mV (first zero 2.3 mV below vcm) to +12.5 mV (6.4 mV above); the
correlation of that level with the final ones' margin is -0.71. Design failure 49 gives the cause as
far as it is known. signoff/pending: traffic_mismatch_30.

The 8 samples at tt that CI runs give, on the same commit, ones 27.1 to 60.1 mV and zeros 11.3 to
42.3 mV after 75 % ones, 0 errors (`signoff sim ... traffic75 --corner tt --samples 8`): sample 2's
zeros miss 13.7 mV.
