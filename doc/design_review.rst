Design review record
====================

Seven reviews of Sulwick found the faults below. Each was found by reviewers who saw only the
requirements and the plan, or only the built design. For each fault the table gives the failing
case, its severity, the fix, and the row, run or test that shows the fix.

Where a figure comes from a run, the run is named. **CI run** means ``signoff run
signoff/sulwick.toml`` in ``make check`` of 2026-12-25 on a clean clone, for the sections up to N9,
and the clean-clone ``.ci/run`` of 2026-12-26 on commit 348abe9 (**CI run 12-26**, after the gax
reroute of design failure 47) for C1 to C9 and H1 to H6. Its chain benches simulate the extracted pga_core (C-only) with the other blocks as
schematics. ``sim`` means a ``signoff sim`` run of that day. ``make mismatch``, ``make spans`` and
``make crossings`` are the recorded design runs outside CI (doc/mismatch.md, doc/spans.md,
doc/crossings.md); they were run on the circuit before the hold.

First review of the plan (R1 to R10)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - R1
     - The loop bench broke the wrong loop in the 14 dB range. B's feedback switch landed on out, so
       15 of 17 feedback units stayed inside the break.
     - blocks a row
     - B's feedback-side TG lands on fb, where the whole feedback network hangs.
     - The loop bench prints the 300 Hz loop gain in each range, about A0 times beta. The CI run gives
       39.1 to 40.4 dB in the 34 dB range and 56.6 to 59.1 dB in the 14 dB range. The gap between
       the ranges is the ratio of their feedback factors.
   * - R2
     - Power-up left the PGA railed for 0.1 s to hours.
     - blocks a row
     - A settle pin shorts the feedback network. The pin is now a T-switch (N1).
     - Locked row startup_decode, every corner.
   * - R3
     - A 14 to 34 dB range change multiplied the offsets by 7.5.
     - risks a margin
     - A settle pulse after each range change.
     - Project rows rangeswitch_decode (every corner) and rangeswitch_decode_mismatch (8 samples).
   * - R4
     - The two ranges did not overlap with one threshold.
     - blocks a row
     - One vth for both ranges, vcm - 14 mV, placed for the rested and the drifted state (B1, B4).
     - Span rows at 20 and 100 mV (34 dB) and 70 and 100 mV (14 dB). ``make spans`` after traffic.
       ``make sweeps``: the model decodes from 15 mV (34 dB) and 35 mV (14 dB) to 150 mV at every
       corner; ``make spots``: transistors at 35, 45 and 60 mV in both ranges, 0 errors
       (doc/model-records.md, doc/spots.md).
   * - R5
     - The triode Rz's gate could not be biased at ss_cold.
     - blocks a row
     - Rz, its replica and the M6 replica are lvt, fed by a plain pMOS source.
     - Project row rz_headroom: 0.117 V at ss_cold (CI run).
   * - R6
     - The pMOS pairs had no tail headroom at ss_cold.
     - blocks a row
     - Both pairs are lvt with long-L tails.
     - Project row tail_vsd: 0.459 V at ss_cold (CI run).
   * - R7
     - Leakage times the pseudo-resistance set out's DC.
     - blocks a row
     - No junction on sn is biased to a supply. The pseudo-resistor's halves sit in isolated p-wells on
       vcm and fb.
     - Project row vout_rest. The hot-corner junction term is N2.
   * - R8
     - The vcm pin sank the replica's 1 uA.
     - risks a margin
     - isnk_rep returns M_R's current on chip. Every bench drives vcm and vth through 20 kOhm. The
       pseudo-resistor's replica adds about 3 nA on vcm.
     - The supply bench prints i_vcm_na.
   * - R9
     - The comparator's offset budget could not close.
     - risks a margin
     - The comparator Cin budget is 0.3 pF. The margins are derived from the measured spreads.
     - Locked row decode_34db_20mv_mismatch. ``make mismatch``: comparator centre sigma 1.49 to
       1.51 mV.
   * - R10
     - THD over-closed, so the model agreement would measure solver error.
     - risks a margin
     - THD is taken on a grid of T/4096 with reltol 1e-6, a coherent DFT, and a quarter-amplitude run
       for the orders. thd.py holds the floor rule.
     - The thd bench prints floor_margin_db. The model's fit reads envdet_tran, pga_ac, pga_hd,
       comparator_dc and dcpath, never the THD run (sulwick/model_thd.py). Locked row
       model_thd_agreement, CI run: 0.28 to 2.94 dB.

Second review (five cases, first build)
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - S1
     - A settle pulse released with the carrier on stored the wrong baseline. This gave 8 errors at
       tt.
     - blocks a row
     - While settle is high, and 0.1 us after, the detector's gate holds the replica's bias.
     - Project row decode_34db_settle_carrier_on, every corner. dout is judged from 48 us, 8 us after
       the carrier stops (design failure 26).
   * - S2
     - Sustained balanced data moved the baseline onto vth.
     - blocks a row
     - The new DC path (B1).
     - B1.
   * - S3
     - Leakage offset was budgeted at the wrong corner, and no decode ran from DC.
     - blocks a row
     - The wells moved. Now they are isolated p-wells (R7).
     - Project rows vout_rest and decode_34db_no_settle, every corner.
   * - S4
     - Only one row was held on the extracted core.
     - blocks a row
     - pga_core is drawn (layout/pga_core.tcl). signoff/pga_core.toml holds gain34, gain14, pm34 and
       pm14 on the extracted netlist at every corner. Every chain bench simulates the extracted core.
     - signoff/pga_core.toml in the CI run. The planted layout fault is caught by LVS.
   * - S5
     - A 10 pF DC block did not settle in 20 us.
     - blocks a row
     - The pin table bounds the DC block to 3 pF.
     - Locked row startup_decode.

Review of the first build (B1 to B8)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - B1
     - Sustained traffic blinded the receiver at the hot corners: 100 ms of 1010, then the 20 mV
       pattern, gave 8 errors. The junction DC path settled the baseline beyond the data's mean.
     - blocks a row
     - A bias-tracked, saturating nMOS pseudo-resistor (doc/in-use-design-note.md). vth moved to
       vcm - 14 mV.
     - Project rows decode_34db_after_traffic, after_traffic_ones_margin and
       after_traffic_zeros_margin (13.7 mV or more), every corner. The bench prints the baseline's
       change over the last 5 ms of traffic: under 0.12 mV in ``make spans``.
   * - B2
     - The traffic row's detector stand-in was 25 % too strong: 1.64 mV from a block run into an ideal
       AC ground, against 1.28 mV in the chain at ff_hot.
     - blocks a row
     - The traffic bench measures the conversion in the whole chain at the same corner, in the same
       run (bench/traffic.sh). envdet_tran is loaded by the PGA itself.
     - The traffic bench prints conv_mv: 1.32 mV at ff_hot (``make spans``). envdet_tran gives
       1.33 mV at ff_hot (sim).
   * - B3
     - An overload blinded the receiver for 0.1 to 0.2 s. A 100 mV, 300 us burst railed out, and the
       pattern after it gave 8 errors.
     - blocks a row
     - The pseudo-resistor's current is bounded, so a burst moves little charge. The settle T-switch
       leaks nothing into sn when out rails.
     - Project row overload_recovery, every corner: 0 errors. Out is 11.6 to 22.1 mV above vcm
       0.5 ms after the burst, and 6.3 to 7.8 mV above it at 2 ms (CI run).
   * - B4
     - The 14 dB range did not reach its stated start, and the stated spans left a gap.
     - risks a margin
     - The spans are measured and restated: 34 dB from 20 to 100 mV, 14 dB from 70 to 100 mV.
     - Project rows decode_34db_100mv, decode_14db_70mv and their margin rows. ``make spans``
       (doc/spans.md) covers all four ends after traffic: every margin is 19.4 mV or more.
   * - B5
     - The measurement code accepted bad input, and 20 of 33 mutations survived its tests.
     - risks a margin
     - Each bad input fails or counts as an error. The tests use unequal values in both orders.
     - 176 pytest cases in tests/. A hand mutation run killed 109 of 113 mutants. The four survivors
       change nothing measurable (grid density, a tolerance, an unreachable guard).
   * - B6
     - The leaf schematics cannot be read as drawings.
     - cosmetic
     - Each leaf is redrawn with wires, supplies at the top and bottom, and labels where a net leaves
       the sheet; every probed inner net keeps its name.
     - netgen on the old and new netlists of all five leaves: circuits match uniquely, with the same
       device lines and ports. ``make schematics-png`` writes doc/schematics/.
   * - B7
     - The review table was not where the specification puts it.
     - cosmetic
     - This file. doc/ is the one documentation folder.
     - doc/design_review.rst.
   * - B8
     - The THD row measured the DC path's transient, not the PGA's distortion.
     - blocks a row
     - The thd bench finds the baseline at which the period means stop moving, and records there.
       thd.py refuses a record whose period means move by more than 0.1 % of the tone.
     - The thd bench prints baseline_full_mv and mean_drift_mv. A test with a moving record fails.

Architecture review of the DC path note (N1 to N9)
--------------------------------------------------

A fresh reviewer was given only the specification, the plan and the first version of
doc/in-use-design-note.md. The reviewer worked cases on their own ngspice decks: the note's element
and switches on the kit's models, with a behavioural op-amp.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - N1
     - The note's settle switch, an lvt pMOS with its body on vdd, measured 595 MOhm at ss_cold. sn was
       still 10 mV off after 20 us.
     - blocks a row
     - A T-switch: two nMOS, with ms clamped to vcm while settle is low.
     - Locked row startup_decode and project row rangeswitch_decode at ss_cold: 0 errors (CI run).
       The first pattern after power-up has thin zeros margins (signoff/pending: startup_margin).
   * - N2
     - At 85 C the junctions in the vcm well raised the op-amp offset at out by 2.2 to 2.6 times.
     - risks a margin
     - One long device a half. MSA shares MEA's diffusion on sn. The op-amp mirror is 8/8 um.
     - ``make mismatch``: out offset sigma 1.56 to 2.17 mV over 30 samples. The margin rows hold
       13.7 mV, derived from that spread. Still missed: the plan's 2 mV at ss_hot (signoff/pending:
       offset_budget).
   * - N3
     - The 14 dB range could not start at 60 mV after traffic. The ones sat 4.3 to 4.8 mV from the
       trip point.
     - risks a margin
     - The 14 dB range starts at 70 mV.
     - Project row decode_14db_70mv. ``make spans`` after 300 ms of traffic: ones 29.2 mV and zeros
       47.2 mV or more from vth.
   * - N4
     - The THD tone's baseline drifted for about a second.
     - risks a margin
     - The thd bench records at the steady baseline (B8). The built circuit's drift is larger than the
       review found (design failure 28).
     - thd bench (CI run): the baseline settles 76 to 91 mV below vcm, and THD there is -68.8 to
       -75.7 dBc. The period means move 0.015 mV or less over the record.
   * - N5
     - The stability of the loop that settle closes was not shown.
     - risks a margin
     - The loop bench measures it.
     - Project rows settle_pm (35 deg or more) and settle_gm (4 dB or more), every corner: 42.4 to
       53.9 deg and 6.3 to 10.7 dB (CI run).
   * - N6
     - The note's overload figures contradicted each other.
     - risks a margin
     - The figures were rerun on the built chain at every corner.
     - Project row overload_recovery. The bench prints rec05_mv, rec1_mv and rec2_mv: out is 6.3 to
       7.8 mV above vcm 2 ms after the burst (CI run).
   * - N7
     - The element's imbalance depended on ngspice's gmin.
     - risks a margin
     - gmin = 1e-15 S and abstol = 1e-15 A in every run, with rshunt = 1e15 Ohm for the operating
       point.
     - The [spice] options of both configurations. Design failures 23 and 24.
   * - N8
     - The note's threshold arithmetic overstated its margin.
     - cosmetic
     - The margins are derived from the measured spreads.
     - doc/mismatch.md.
   * - N9
     - The implied long runs did not fit CI.
     - risks a margin
     - The traffic bench runs the chain and the long record apart. The thd bench finds its steady
       baseline by secant steps on short runs. The 300 ms span runs are a make target.
     - CI run: 1166 s on 8 cores, against the 30-minute aim.

Review of the third landing (C1 to C9)
--------------------------------------

The specification stood built on 3983d33, both configurations SIGNOFF PASS. This review read the
netlists, the layout script, the model, the fit and the documents, and ran benches and decode cases at
histories the project's benches did not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - C1
     - 100 ms of 75 % ones, then the 20 mV pattern in the 34 dB range: 0 errors, but the ones only 6.6
       mV (ff_hot) and 7.7 mV (ss_hot) from vth. The saturating DC path sought the median of out.
     - risks a margin
     - The DC path holds while the carrier is on in the 34 dB range (doc/hold-design-note.md): MEA's
       gate moves to gb and MEC clamps pm to vcm, so the carrier-off level sets the baseline. vth moves
       to vcm - 20 mV.
     - Project rows decode_34db_after_traffic75 and decode_34db_after_traffic25 with both margins
       (13.7 mV), every corner, and the duty rows that show the traffic reached dout (CI run 12-26:
       75 % ones, ones 23.69 to 46.95 mV (worst ss_hot, met), zeros 28.12 to 40.74 mV (worst ss_cold,
       met); 25 % ones, ones 38.39 to 53.14 mV (worst ff_hot, met), zeros 22.39 to 26.42 mV (worst
       ss_cold, met); duty 0.7419 to 0.7561 and 0.2559 to 0.2609). The ones after 75 % ones at ss_hot
       on the extracted core first missed (11.28 mV on a0ba570); gax's coupling onto pm was the cause
       (design failure 47).
   * - C2
     - A 100 mV burst of 5 ms, then the pattern 2 ms later: 8 errors at ff_hot, out 208 mV high.
     - blocks a row
     - The hold keeps MEA off while out is clipped, so the burst moves no charge.
     - Project rows overload5_recovery and both margins, every corner (CI run 12-26: errors 0 bits
       at every corner; ones 39.06 to 55.81 mV (worst ff_hot, met); zeros 19.89 to 23.74 mV (worst
       ss_cold, met)). The bench runs the
       PGA and comparator with the detector's steps at 20 and 100 mV measured in the whole chain at
       the same corner.
   * - C3
     - The halves' imbalance has sigma 3.4 % at tt; no traffic row ran with mismatch.
     - risks a margin
     - In the 34 dB range the zeros set the baseline, so the halves' imbalance no longer moves it;
       the op-amp's offset still does (design failure 49). In the 14 dB range the path still seeks
       the median (signoff/pending).
     - Rows with samples = 8 for balanced and 75 % traffic (CI run 12-26: balanced, ones 33.55 to
       58.56 mV (8 samples at tt, met), zeros 12.64 to 36.64 mV (missed in sample 2, pending); 75 %,
       ones 27.14 to 60.06 mV (met), zeros 11.31 to 42.27 mV (missed in sample 2, pending); 0 errors).
       30 samples at ss_hot of 75 %
       traffic, the configuration of ``make traffic-mismatch`` run as ``signoff run ... -j 4`` (2026-12-26 on a1bf6df, doc/mismatch.md): ones mean
       14.0 mV, sigma 30.6 mV, 13 of 30 under 13.7 mV, 8 with errors. **Not fixed**: the held path's
       level follows the op-amp's offset (design failure 49; signoff/pending: traffic_mismatch_30).
   * - C4
     - The model's THD agreed by coincidence: its fit targets were taken while the baseline moved,
       and at the steady baseline the model sat far from the transistors.
     - risks a margin
     - The fit's tone targets are taken at each tone's steady baseline, found as the thd bench finds
       its own, and read through the THD row's code with its drift and floor refusals; the baseline's
       pump is a fit target. model_thd prints both baselines and both THDs.
     - Project rows model_thd_close (1.5 dB) and model_baseline (10 mV), every corner, beside the
       locked 3 dB row (CI run 12-26: THD 0.2362 to 1.495 dB (worst ss_hot, met); baseline 1.616 to
       13.42 mV (worst ss_hot, missed after three attempts, design failure 48, pending)).
   * - C5
     - The coupling fit had no success check and its residual was held to nothing.
     - risks a margin
     - The coupling fit raises an error when it fails or misses any target past its bound (1.5 dB of
       THD, 10 mV of baseline); the DC path's fit fails above 0.05 rms. DRIFT_WEIGHT and the nine
       starts are gone, since the targets no longer drift.
     - pytest: a failed coupling fit and a fit that misses fail (tests/test_fit.py); the bench
       prints tone_fit_worst and dcpath_fit_rms (CI run 12-26, model_thd at four corners).
   * - C6
     - The loop bench took the last 0 dB crossing; at ss_cold in the 14 dB range T came back to
       -0.77 dB near 50 MHz.
     - cosmetic
     - The crossover is the first fall through 0 dB above 300 Hz, and must lie below the first
       -180 deg point; T's peak above that point is printed.
     - loop bench figures fc_below_f180 and t_hf_peak in both ranges (CI run 12-26; at ss_cold in the 14 dB range the crossover lies 5.4 MHz below the first -180 deg point and T's peak above it is -0.73 dB, sim of 2026-12-26).
   * - C7
     - The fitted ut was below kT/q at every corner.
     - cosmetic
     - U_T is kT/q at the corner's temperature and a slope factor of 1 or more is fitted. The
       transistors' HD2 that the channels do not give is carried by explicit second- and third-order
       terms on group F's charge, said to have no identified mechanism.
     - model_thd prints dcpath_ut_mv and dcpath_slope. The slope sits at its bound of 1 at every
       corner (signoff/pending: model_slope).
   * - C8
     - Fit tests could not fail: their expected values came from the code under test.
     - risks a margin
     - Known answers made another way: the latch's ODE under a slow ramp (scipy's solve_ivp) for the
       trip points and delay, KCL at pm solved by brentq for the DC path's current and recoveries, and
       tests of each refusal (above_floor, rails, comparator, a failed or missing fit, a missing
       SIGNOFF_TEMP).
     - pytest, 238 cases. On a scratch copy, scaling the returns of fold, unit_delay or dcpath_current
       by 1.07 fails 4, 2 and 4 tests.
   * - C9
     - The documents claimed more than the runs showed.
     - cosmetic
     - The README and datasheet say which blocks ran as schematics, cite the run of the final
       commit, and print no figure that no code prints.
     - README and doc/datasheet.md (this landing).

Architecture review of the hold (H1 to H6)
------------------------------------------

A fresh reviewer was given only the specification, the plan and the first version of
doc/hold-design-note.md, and worked cases on decks of its own: the element, the clamp and the
switches on the kit's models, with a behavioural op-amp and comparator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - H1
     - While out is railed, sn sits 14 to 21 mV above vcm, so MEA passed 55 to 68 % of its current
       from sn into the clamped pm: after a 5 ms burst the ones sat 4.5 / 11.7 / 13.7 mV from vth
       (ff_hot / tt / ss_cold).
     - blocks a row
     - MEA's gate moves to gb while held, which turns it off while out is clipped.
     - Project rows overload5_* (CI run 12-26: ones 39.06 to 55.81 mV (worst ff_hot, met), zeros
       19.89 to 23.74 mV (worst ss_cold, met)).
   * - H2
     - With pm 1 to 2 mV below vcm and MEA on ga, an op-amp offset of -1.3 to -1.9 mV reversed the
       current that the hold passes: a 30 ms carrier at tt with -2 mV locked dout at 1.
     - blocks a row
     - MEA's gate on gb cuts that current some twentyfold for the ones at 20 mV; the edge kicks go
       to vcm (MEC's 1 to 2 us inside the comparator's delay) or pull out up. A middle step with pm
       U_T/3 below vcm locked at ss_cold (design failure 44).
     - Rows with samples = 8 for 75 % traffic (CI run 12-26: ones 27.14 to 60.06 mV, zeros 11.31 to
       42.27 mV, sample 2's zeros missed, 0 errors). 30 samples at ss_hot (doc/mismatch.md): 8 with
       errors, two deaf; the held path drifts with the op-amp's offset (design failure 49). **Open.**
   * - H3
     - MEC with its gate at vcm still conducted at 85 C, in the 14 dB range too: the THD tone's centre
       moved -87 mV (ff_hot).
     - risks a margin
     - MEC's gate goes to vss while the hold is off.
     - thd bench at every corner (CI run 12-26: THD -75.66 to -68.81 dBc (worst ff_hot, met)).
   * - H4
     - In the 14 dB range the path still seeks the median: 75 % ones at 70 mV left the ones 14.0 to
       14.4 mV from vth at vcm - 14 mV, 8.0 to 8.4 mV at vcm - 20 mV.
     - risks a margin
     - Not fixed: a zero-level restore in this range would clip the THD row's tone. Listed in
       signoff/pending.
     - Bench traffic14_75 of ``bench/spans.toml`` on the extracted core (sim of 2026-12-26): ones
       6.26 (ff_hot), 7.88 (ss_hot), 12.08 (tt) and 17.06 mV (ss_cold) from vth, under 13.7 mV at
       three corners; zeros 69.87 mV or more; 0 errors. **Open** (signoff/pending: traffic14_margin).
   * - H5
     - The note did not say where MEC sits; in the substrate the hold would be mostly gone.
     - cosmetic
     - MEC sits in pocket A, body vcm (schematic note, layout).
     - LVS of signoff/pga_core.toml.
   * - H6
     - The note's start-up claim (the hold clamps pm while ga charges) could not hold: ga is near
       0.05 V during the first pattern.
     - cosmetic
     - The claim is dropped.
     - Project rows startup_ones_margin and startup_zeros_margin (CI run 12-26: ones 34.51 to 53.94
       mV (worst ff_hot, met), zeros 15.41 to 24.04 mV (worst ss_cold, met)).

Review of the shipped netlists (E1 to E2)
-----------------------------------------

Cases run on the shipped netlists with the whole IP at transistor level (extracted pga_core, the
other blocks as schematics), at histories and spreads that the project's benches did not run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - failing case
     - severity
     - fix
     - shown by
   * - E1
     - A carrier-resolved record showed out climbing 5 to 7 mV a bit; 75 % ones went deaf.
     - none in the circuit
     - The solver's tolerance, not the circuit: the record ran at reltol 1e-4, abstol 1e-15 with
       standard-cell buffers on settle and range. Row carrier75 added; overload's step 4 ns;
       datasheet: reltol such that tenfold tighter moves out under 1 mV.
     - carrier75 (CI), ``make tolerance``, scratch runs in doc/resolution.md.
   * - E2
     - A +100 mV vdd step after settle left dout stuck high; the 13.7 mV margin omits the bias
       block's mismatch.
     - risks a margin
     - Documents only: settle after any vdd change; the margin's basis stated.
     - README, datasheet, doc/mismatch.md.
