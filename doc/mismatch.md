# Mismatch spreads and the decode margins

The decode margins rest on three spreads: the PGA's output offset (the op-amp's offset, passed at
unity DC gain by the pseudo-resistor and raised at 85 C by the junctions on the summing node), the
comparator's trip centre, and its hysteresis. We measured each over 30 fixed-seed samples at every
locked corner with `make mismatch` (configuration `bench/mismatch.toml`, outside CI), run of
2026-12-25. The PGA is the extracted core (C-only); the comparator is its schematic.

| corner | out offset, sigma | comparator centre, sigma | hysteresis, mean | hysteresis, sigma |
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

The margin rows of `signoff/sulwick.toml` hold every corner to the worst of these, 13.7 mV. The
pseudo-resistor's own imbalance between its two halves is not in this sum. It moves the baseline
after traffic, and the traffic row measures that baseline directly.

## Traffic under mismatch

The spreads above were measured on the circuit before the DC path's hold (commit 3983d33). On the held
path, CI runs 8 fixed-seed samples at tt of the 20 mV pattern after 100 ms of balanced and of 75 %
traffic (rows decode_34db_after_traffic_mismatch and decode_34db_after_traffic75_mismatch with their
margins; README, Results). The 30-sample run at ff_hot (`make traffic-mismatch`) was not run in this
landing (signoff/pending: traffic_mismatch_30).
