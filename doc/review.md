# Review table

The project's review table: each finding of the plan's reviews, the run or test that shows it, and its
status. Figures are schematic; "run" means `signoff run signoff/sulwick.toml` of 2026-12-25 (the run
that `.ci/run` makes) unless a `signoff sim` run of one bench at one corner is named.

## First review of the plan (R1 to R10)

| # | finding | shown by | figure (schematic) | status |
|---|---|---|---|---|
| R1 | the loop bench must break the whole loop in the 14 dB range | `bench/loop.sp` breaks at fb, where F, B (its feedback-side TG lands on fb) and the pseudo-resistor all hang; it prints t_lf34_db and t_lf14_db at 300 Hz | t_lf 39.1 to 42.5 dB (34 dB) and 57.7 to 61.0 dB (14 dB) over the four corners, about A0*beta | shown |
| R2 | power-up leaves the PGA railed | locked row startup_decode (`bench/powerup.sp`: 0 V ramp in 10 us, uic, settle to 30 us, 20 mV pattern) | 0 errors at every corner, eye 60.6 to 75.5 mV | shown; it needs the DC block at rfin to be at most 3 pF (design failure 12) |
| R3 | a 14 -> 34 dB change multiplies offsets by 7.5 | project rows rangeswitch_decode (every corner) and rangeswitch_decode_mismatch (8 samples at tt): `bench/rangeswitch.sp`, settled in 14 dB at the DC operating point, 34 dB at 5 us, settle from 5.1 us for 20 us, then the 20 mV pattern | 0 errors at every corner (eye 60.6 mV or more) and in every sample at tt (eye 69.7 to 70.8 mV) | shown |
| R4 | the two ranges must overlap with one threshold | one vth = vcm - 28 mV for both ranges in every deck (`bench/host.inc`); decode rows at 20 mV / 34 dB and 100 mV / 14 dB | 0 errors at every corner; ones 30.4 mV and zeros 27.9 mV or more from vth | partly shown: the spot runs at 35, 45 and 60 mV and the model's sweep are not built (signoff/pending: amplitude_sweep) |
| R5 | the triode Rz's gate must stay reachable at ss_cold | loop prints rz_ohm and rz_gate_headroom_v; project row rz_headroom | headroom 0.097 V at ss_cold (limit 0); Rz 32.5 to 47.1 kOhm against 40.2 kOhm at tt (-19 % / +17 %, within +-30 %) | shown |
| R6 | pMOS pairs need tail headroom at ss_cold | both pairs pfet_01v8_lvt; gain prints tail_vsd_v; project row tail_vsd | op-amp tail 0.46 V at ss_cold (limit 0.15 V); comparator tail 0.455 V at ss_cold (`signoff sim ... comparator_dc --corner ss_cold`) | shown |
| R7 | leakage times the pseudo-resistance sets out's DC | project row vout_rest (supply bench) | 0.11 to 0.22 mV at every corner, with the pseudo-resistor's well-to-substrate junction in the netlist | shown, with a change to the plan: the pseudo-resistor's and settle switch's wells sit on fb, not each on its own terminal, since a well on sn puts its substrate junction (biased to vss) on sn (second review, case 3) |
| R8 | the vcm pin must not sink the replica's current | isnk_rep returns M_R's 1 uA on chip; every deck drives vcm and vth through 20 kOhm (`bench/host.inc`); supply prints i_vcm_na | 0.41 to 0.85 nA at the four corners; sigma 10 nA over 8 mismatch samples (`signoff sim ... envdet_tran --corner tt`) | shown |
| R9 | the comparator's offset budget must close | locked row decode_34db_20mv_mismatch; decode prints eye_mv | 0 errors in 8 samples at tt, eye 69.7 to 70.8 mV, each side 26.8 mV or more from vth; comparator Cin 116 to 126 fF, offset sigma 1.3 mV over 8 samples (comparator_dc) | shown |
| R10 | THD must be resolved above the numerical floor | `bench/thd.sp`: step T/4096, reltol 1e-6, 6 periods settled, 4 recorded, coherent DFT, slow drift removed by the period means (`sulwick/thd.py`); prints the floor and HD2/HD3 at full and quarter amplitude | floor 26.7 dB (ff_hot) to 72.1 dB (tt) below the THD figure; at tt HD2 falls 12.1 dB and HD3 20.9 dB at a quarter amplitude | shown for the transistor figure; the model's fit is not built (signoff/pending: model_fit) |

## Second review of the plan (five cases)

Each case below held for the plan as written; the shortest run that shows it, and what was done.

| # | case | run that shows it | resolution |
|---|---|---|---|
| 1 | a settle pulse released while the carrier is on stores the wrong baseline and blinds the receiver | `bench/settle_on.sp`: 20 mV carrier on through the settle pulse, off at 40 us, then the pattern | **fixed.** Before: 8 errors at tt, the ones 32.8 mV on the wrong side of vth (`signoff sim ... settle_on --corner tt`). Fix in `envdet`: while settle is high, and 0.1 us after, M_D's gate leaves rfin for the replica's quiet bias. After: 0 errors at every corner (project row decode_34db_settle_carrier_on) |
| 2 | sustained balanced data moves the AC-coupled baseline until 20 mV ones no longer cross the fixed threshold | `bench/traffic.sp`: 20 ms of 1010... then the pattern; PGA and comparator with the detector as its Thevenin equivalent (its 20 mV conversion at ff_hot) | **still open (listed).** The row decode_34db_after_traffic is met at every corner, but at ff_hot the ones end 4.9 mV from vth (31 mV without the traffic), less than the untrimmed offsets' 3 sigma. Cause: the PGA's high-pass element is in practice the p+ junction from sn into the fb well, which conducts more while the carrier drives out low, so the baseline creeps toward the ones. A symmetric element would still settle to the data mean (ones about 8.7 mV from vth in steady state at ff_hot, by hand), and a restorer that acts above vcm would clamp the THD row's symmetric 0.4 Vpp tone in the 14 dB range; the fix is an architecture choice, a threshold that tracks the baseline or a restorer with a threshold, not made yet (signoff/pending: baseline_drift) |
| 3 | leakage offset budgeted at the wrong corner, and every decode runs before it can build up | the well-to-substrate junction added to pga_core's netlist; supply bench; `bench/nosettle.sp`: the pattern from the DC operating point, no settle pulse | **fixed.** With the junction on the wells' first node (pm), out rested 93 to 154 mV from vcm at every corner (`signoff sim ... supply`). The wells moved to fb, which the follower holds: 0.11 to 0.22 mV. Project row decode_34db_no_settle: 0 errors at every corner |
| 4 | only one row held on the extracted core where four are required | the drawn core | **not built yet.** The pending row layout_pga_core states the rule: gain34, gain14, pm34 and pm14 on the extracted netlist at every locked corner with the locked limits |
| 5 | the DC block has no maximum, but the 20 us settle only works with a small one | `bench/powerup.sp` with a 10 pF block | **fixed.** With 10 pF: 6 errors at tt (vdet still 6.6 mV low at the end of settle). The pin table bounds the DC block to 3 pF; the settle time follows from it and R_b (`bench/rf.inc`); powerup runs with 3 pF at every corner: 0 errors |
