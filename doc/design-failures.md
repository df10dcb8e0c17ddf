# Design failures

Each failure met while designing Sulwick, with its cause and its fix. Figures are schematic and name
the bench and corner of the `signoff sim signoff/sulwick.toml BENCH --corner C` run that showed them.

## bias

1. **A zero-current state in the first plan.** The pMOS cascode-gate generator's sink was mirrored
   from the nMOS bias line, whose own branch needs that cascode gate: the loop could rest at zero.
   Found on the schematic before a run. Fix: the sink is a copy of the nMOS cascode-gate stack, which
   hangs on the reference alone. Start-up from a 0 V ramp (uic, ss_cold): every output at 99 % by
   9.9 us (bias_dc).
2. **xschem exited 10 although it wrote a netlist.** The schematic's pins were all inout while the
   symbol declared in and out. Fix: pin directions equal in schematic and symbol.

## envdet

3. **vdet rested 6 to 11 mV above vcm.** M_D's drain sits at vdd, M_R's at its own gate, so DIBL lifts
   the follower (envdet_tran, L = 1 um). Fix: L = 3 um, 4.1 to 6.5 mV (tt, ss_cold, ff_hot). The rest
   is left: the PGA is AC-coupled and the settle pulse stores it.
4. **Two ports on one net.** xschem cannot join isnk_rep to vcm (or isnk_det to vdet) by labels. Fix:
   metal1 straps (res_generic_m1) between them.

## opamp and pga_core

5. **GBW 2.4 MHz in the first cut.** The pair at 20/6 um and 1.5 uA sat in moderate inversion
   (gm/Id about 11). Fix: the same area at 40/3 um and a 4 uA tail: GBW 6.2 MHz (opamp_ac, tt).
6. **The follower's sink left out no lower than 0.48 V.** Its V_DS,sat was 0.23 V. Fix: a 14/4 um sink
   from a 4/4 um diode (V_DS,sat about 0.12 V).
7. **gain34 was 33.52 dB.** The pseudo-resistor's gates on sn and fb bridged them with gate-to-well
   capacitance, adding to C_F. Fix: gates on their own source and well node pm: 33.89 dB (pga_ac, tt).
8. **The settle switch injected up to 3.9 mV at release** with a 1 um device (pga_ac, ff_hot, 34 dB).
   Fix: a minimum 0.42/0.35 um switch, 2.0 mV; its cost is a 1.6 mV residue after 20 us from 100 fC at
   ss_cold in the 14 dB range.

## comparator

9. **No hysteresis at ff_hot (0.27 mV).** With the pair's well on the tail, the tail sat 0.05 V above
   the load nodes, the pair ran in triode and the latch never formed. Fix: well on vdd, whose body effect
   gives the pair 0.25 V of V_SD at ff_hot: hysteresis 8.6 mV (comparator_dc, ff_hot).
10. **Hysteresis spread 5.0 to 10.5 mV over mismatch** with 2/8 um loads: mismatch between cross
    devices and diodes moves their ratio. Fix: 48 um^2 loads, sigma 0.9 mV over 8 samples at tt; the
    delay grew from 0.55 to 1.2 us (limit 2 us).
11. **A 1/16 um load killed headroom** (pair V_SD 0.07 V, hysteresis 1.1 mV at ff_hot). Rejected.

## Chain

12. **Power-up left the PGA railed with a 10 pF DC block.** At the end of the 20 us settle pulse, rfin
    was still charging through R_b from the replica's 1 uA, and vdet was 6.6 mV below rest; after the
    release out fell to 0.21 V and dout stayed 1: 6 errors (powerup, tt). Fix: the pin table bounds
    the DC block at rfin to 3 pF, from the slew and time constant of that charge (bench/rf.inc):
    0 errors at all four corners (powerup). The bound is the user's to keep.

13. **A settle pulse released with the carrier on blinded the receiver.** The PGA stored vdet with the
    carrier's 1.8 mV in it; once the carrier stopped, out sat 65 mV above vcm and the ones never
    reached vth: 8 errors, ones 32.8 mV on the wrong side (settle_on, tt). Fix: while settle is high,
    and 0.1 us after (an RC of res_high_po and MIM into two inverters), M_D's gate leaves rfin for the
    replica's quiet bias (isrc_rep, filtered by C_R) through two transmission gates in envdet: 0 errors
    at every corner.

14. **THD fell from -81 to -64 dBc at ff_hot, and the baseline under traffic lost 20 mV of margin,
    when the pseudo-resistor's wells moved from pm to fb** (thd and traffic, ff_hot). Cause: in the
    models the DC path from sn is not the channels (fA at V_GS = 0) but the p+ junction of the devices
    on sn into their well: with the wells on fb it is one diode from sn to fb, forward-biased while out
    swings low, so it makes HD2 and creeps the baseline toward the ones. With the wells on pm the
    junctions were back to back (symmetric), but then the well-to-substrate leakage lands on pm and out
    rests 93 to 154 mV from vcm (supply). A second back-to-back pair in series changed nothing (same
    f_hp to four digits), which is how the junction was found (an op with 1 pA into sn: 0.8 pA through
    MRA's drain junction, 0.2 pA through MSW's, fA through the channels). Kept: wells on fb (THD
    -64 dBc against -50, rest offset 0.22 mV); the traffic margin stays open in signoff/pending.

## The DC path, overload and threshold (second build)

18. **The junction DC path blinded the receiver after traffic and after an overload** (review B1, B3).
    After 100 ms of 1010 data the ones ended on vth at ff_hot and ss_hot (8 errors); a 100 mV burst
    of 300 us left out railed for 127 to 225 ms. Cause: the p+ junction from sn into the fb well
    conducts one way, and while out is railed low it discharges sn in microseconds. Fix: the DC path
    became a bias-tracked nMOS pseudo-resistor, symmetric and saturating at 2 to 5 pA, in isolated
    p-wells on vcm and fb (doc/in-use-design-note.md); vth moved to vcm - 14 mV for the rested and the
    drifted state. Shown by the traffic and overload rows.
19. **A pMOS half on sn could not be biased over the corners.** With its source on sn at 0.45 V,
    pfet_01v8 needs its gate below vss at ss_cold (V_SG about 0.8 V for tens of pA/sq at -40 C), and
    pfet_01v8_lvt already passes 1.4 nA/sq at V_SG = 0 at ff_hot (scratch runs of single devices).
    Fix: nMOS halves, whose gates sit 0.18 to 0.43 V above their sources.
20. **The kit's well diodes gave a wrong operating point.** A 100 um^2 pw2dn from a node held at
    0.45 V through 20 kOhm to a 1.8 V cathode moved that node by 41 mV, while the diode itself reported
    1.3 pA; ps2dn does the same once its anode is biased (9 % of the anode voltage). The isolated
    p-wells' junctions to the deep n-well are left out of the netlist: their pA land on vcm and fb.
21. **The settle switch was open at ss_cold** (architecture review N1). An lvt pMOS with its body on
    vdd and 0.45 V of gate drive measured 595 MOhm at ss_cold. Fix: the T-switch, two nMOS with a
    clamp of the middle node to vcm while settle is low; settle-mode phase margin 42 to 54 deg, gain
    margin 6.3 to 10.7 dB (loop, all corners, extracted).
22. **At 85 C the element multiplied the op-amp offset at out by up to 3** (review N2). With each
    half a stack of three devices, seven n+ diffusions sat at the op-amp offset from the vcm well,
    whose conductance at 85 C rivals the element's (2 mV of offset gave 6.5 mV at ss_hot, pga_ac with a
    series source). Fix: one long device a half, MSA sharing MEA's diffusion on sn, and the op-amp
    mirror at 8/8 um: offset gain 1.0 to 1.4, out offset sigma 1.1 to 1.6 mV over 30 samples
    (schematic, scratch mismatch runs); on the extracted core 1.56 to 2.17 mV (make mismatch).
23. **The operating point failed at ss_cold** with the pA element: gmin and source stepping failed
    and the transient operating point left sn at 6 V. Fix: rshunt = 1e15 Ohm (0.45 fA at 0.45 V, three
    orders below the element's least current) in every run.

## Benches (measurement slips, not circuit faults)

15. **The loop bench read a phase margin of 8 deg.** The RF port's AC probe was left on beside the
    injection source, so two sources drove the loop. Fix: the probe is off in the loop bench: 98 and
    108 deg (loop, tt).
16. **gain34 read 33.34 dB in the chain against 33.89 dB alone.** A 5 kHz probe at rfin also reaches
    the vcm pin through R_b and the replica, and the PGA amplifies vdet against vcm. Fix: the gain is
    taken as (out - vcm)/(vdet - vcm), the PGA's own gain (gain, tt: 33.88 dB).
17. **Values kept with `let` vanished** once the next analysis opened a new plot. Fix: constants kept
    as ngspice variables, figures echoed right after their analysis.

24. **The 4-bit droop read three times too high.** At tt the ones drooped 18 mV over 150 us with
    4 ns steps, 25 mV with 2 ns, and 6 mV with abstol = 1e-15 A (decode34, tt). Cause: with ngspice's
    default abstol of 1e-12 A the pA currents of the DC path are below the solver's tolerance, and the
    error grows with the number of steps. Fix: abstol = 1e-15 A in every run (it costs no time here).
25. **gain34 moved by 1 dB with gmin at ff_hot** (33.09 to 34.10 dB from .ac at 5 kHz, schematic),
    while a 1 mV transient gave 33.95 dB in every case. The .ac linearises the pseudo-resistor's pA
    middle node at zero bias. Fix: both gain benches take the gain from a small-tone transient,
    Fourier over whole periods (gain34 33.90 to 33.96 dB, extracted, all corners).
26. **settle_on gave 2 errors at ss_hot with vth at vcm - 14 mV.** dout was still high 5.5 us after the
    carrier stopped at 40 us, when the bench began to judge (45 us). The carrier was really on until
    then: the chain's latency and the PGA's return take that long. Fix: dout is judged from 48 us, still
    before the pattern at 50 us.
27. **The traffic bench took 9.5 min a corner** with the whole chain idling beside the PGA at 0.2 us
    steps. Fix: 0.5 us steps in the long record (the bits are 50 us) and 20 ns maximum steps where the
    chain measures the conversion; the overload bench's 2.8 ms at 20 ns gives the same figures as at
    4 ns within 0.25 mV (overload, ff_hot) in 4 min instead of 25.
28. **The THD record's baseline still moved 1.6 mV over four periods at ff_hot** (extracted), and
    thd.py refused it. Cause: the pseudo-resistor's middle node pm charges from fb through MEB within
    microseconds when out rises, but falls only at the limited current, partly into sn through MEA. Under
    a 0.4 Vpp tone at 5 kHz that pumps about 2.7 pA into sn, and the tone's baseline settles some 70 to
    100 mV below vcm over a second (drift against a baseline set by a settle pulse, ff_hot, tt, ss_hot).
    Fix of the bench: thd finds the baseline at which the period means stop moving, by two secant steps
    on short runs, and records there (ff_hot: baseline -76 mV, THD -68.8 dBc, drift 0.015 mV over the
    record). The same pump moves the data's baseline 3 to 8 mV toward the ones after 20 mV traffic.
29. **The first pattern after power-up has thin zeros margins** (powerup, CI run): the zeros sit 5.9
    to 11.7 mV above vth, while every other bench keeps 13.7 mV or more. The zeros keep falling through
    the pattern (4 to 8.6 mV below vcm at tt). Cause: the replica gates ga and gb carry 3.5 pF each
    (MRA and MRB, 104/4 um) and charge at I_ref, 3 nA, which takes about a millisecond; until then the
    two halves are not at their bias. Not fixed yet: the row (0 errors) is met, and the margin stands in
    signoff/pending (startup_margin).


## The model

30. **The THD is the DC path's, not the op-amp's.** Scratch runs at tt on the schematic, with
    pga_core's netlist edited in a scratch copy (bench thd): THD -71.3 dBc as drawn; -92.3 dBc with
    each half of the pseudo-resistor four devices in series (a quarter of the current); -71.25 dBc
    with vth moved to 0.1 V, so the comparator's kickback plays no part. With MEA and MEB replaced by
    10 TOhm (bench pga_hd, schematic), HD2 falls from -67.7 to -95.9 dBc at 0.2 Vpp. The model
    therefore draws the DC path as built (two subthreshold channels, the middle node pm, the gate
    gb), and its second- and third-order terms are those of this path.
31. **The model's op-amp wound up under overload**: 4 errors at 100 mV in the 34 dB range (model,
    tt), out held at the low rail through the zeros. Cause: the integrator state ran past the rails
    while the follower clipped. Fix: the state is held at the rails. The first hold, a softplus of
    20 mV width, reached 150 mV inside the rails and gave 0.6 Vpp an HD2 of -36 dB; the model's THD
    at the row was then 13.7 dB from the transistors' (model_thd, tt). Fix: a hold that is zero
    inside the rails, and an output knee of 10 mV.
32. **Three fits of the middle node were tried while that hold still distorted the model**, and
    each missed by 12 to 22 dB at tt (model_thd and scratch fits, 2026-12-25): least squares from a
    second start point; the tone runs at their steady baselines as targets (0.6 Vpp then reaches the
    low rail on transistors, baseline -152 mV); and pm's mean and tone from probes as targets, over
    a grid. None is kept.
33. **With the hold fixed, the agreement missed at ss_hot** (model_thd runs of 2026-12-25, each at
    the four corners). The fit takes cpv, cpf and kgate from the tone runs at the rest baseline.
    - From one start (cpv = cpf): 0.56, 1.51, 3.83 and 0.28 dB at tt, ss_cold, ss_hot and ff_hot.
      At ss_hot the fit stayed where cpv = cpf, where the drift has no slope.
    - From the best of nine starts: 0.28, 1.09, 3.64 and 0.29 dB. At ss_hot no coupling gives both
      the transistors' drift and their HD2: where the drift matches, the model's HD2 lies 10 to
      20 dB low.
    - With the drift at 0.3 of its weight, so that HD2 leads: 0.28, 1.15, 2.94 and 0.28 dB, all met.
      At ss_hot the model's baseline under the tone sits 22 mV above vcm, against 83 mV below on
      transistors. The model's THD agrees, but its baseline does not.
    Cause: the model's channels make too little HD2 at small swings of pm. With pm as probed on
    transistors, the model's channel equations give a third of the measured HD2 (6.4 against 19 uV, tt,
    0.2 Vpp); the rest is not identified.

## The DC path in use (the hold)

Scratch runs of 2026-12-26, `signoff sim` on copies of the schematic netlists, with the detector as its
Thevenin equivalent at 1.28 mV of conversion and vth at vcm - 14 mV, 100 ms of traffic, then the
20 mV pattern in the 34 dB range. Margins are the ones' and the zeros' distance from vth.

34. **A stronger zeros' half did not hold the zeros.** With MRA fed five times I_ref (MEA five times
    MEB), 75 % ones left the ones 6.5 mV from vth at ff_hot, against 3.6 mV as drawn. Cause: between the
    saturated ends the series element follows exp(v/U_T) and its weaker half, so the zeros stay at
    least U_T ln 4 above the null. The THD row's baseline also moved from -84 to -113 mV (tt). Not
    built.
35. **Holding MEB (the fb half) pumped the ones' side.** MEB split into a gated 0.6/20 and five 0.6/20
    in series always on (a fifth), its gate switched to fb while range and dout are 1: 8 errors at
    ff_hot, 75 % ones, the ones 0.3 mV on the wrong side. Cause: every falling edge of out kicks pm down
    through MEB's channel and body on the fb well, and with MEB held pm recovers from sn through MEA.
36. **Weakening MEA to a sixth held too little at the cold corners.** MEA split into a gated 0.6/20 and
    five 0.6/20 in series: 75 % ones left 15.8 mV at ff_hot but 9.9 mV at tt and 6.7 mV at ss_cold. In
    the ones' direction MEA's source is pm, and its V_GS grows as pm falls, so a sixth of its width
    still passes most of MEB's current. Its stack also held charge on its inner nodes after power-up,
    which drained into sn: 2 errors in the first pattern at tt (zeros 5.4 mV below vth).
37. **A boost of the replica gates while settle is high upset the stored baseline.** 0.2 uA onto ga
    and gb while settle was high, to bias the element within the pulse: ga's extra current flows into
    the vcm pin and lifted vcm 6.5 mV, and the detector followed vcm back with a lag at release. Out
    came back 70 mV high: 6 errors in the first pattern at tt. Not built.
38. **A full hold locked.** MEA's gate switched off while the carrier is on, nothing left on: 25 % ones
    at ss_cold pushed the zeros 10.6 mV below vcm, inside the comparator's hysteresis, and dout stayed 1
    (8 errors). Cause: the small pumps of the data edges had no path back. The hold must leave a path.
39. **A wide clamp took charge from ga at every edge.** The clamp MEC at 6/20 (about 1 pF of gate) pulled
    ga down 27 mV each time the hold turned on, so MEA was weak for tens of microseconds after each
    edge: 25 % ones left the ones 13.6 mV (ff_hot), and 75 % ones 1.1 mV with 4 errors (ff_hot) and
    -2.0 mV (ss_cold). Fix: a short clamp. At 0.6/2 the zeros after 25 % ones sat at 10.7 mV (ff_hot),
    because the clamp was too slow to absorb the edge kicks before the hold released. At 2.4/2, about
    the wide clamp's conductance from a twentieth of its gate area: 75 % ones 35.0 / 27.3 mV (ff_hot) and
    27.2 / 35.5 mV (ss_cold); 25 % ones 48.7 / 14.4 mV (ff_hot), 49.8 / 13.6 mV (ss_hot).
40. **With the zeros held at the null, vcm - 14 mV left them no room.** The zeros' margin after 25 %
    ones (13.6 mV at ss_hot) is what the data edges' pumps leave of vcm - vth. Fix: vth at vcm - 20 mV,
    since the ones now keep 42 mV or more.
41. **The first cut of the hold let a long burst through** (review H1). With MEA's gate on ga and pm
    clamped to vcm, sn sits 14 to 21 mV above vcm while out is railed, so MEA passed over half its
    current from sn for the whole burst: 8 errors at ff_hot 2 ms after a 5 ms, 100 mV burst, out
    58.7 mV above vcm (overload5, scratch). Fix: MEA's gate moves to gb while held, which turns it off
    while out is clipped: 0 errors, out 2.4 mV above vcm at 2 ms, margins 35.0 / 22.0 mV (overload5,
    ff_hot, schematic).
42. **The first cut could lock under the op-amp's offset** (review H2). pm sat only 1 to 2 mV below
    vcm, so an offset of -1.3 to -1.9 mV at sn reversed the current that the hold lets through. Fix:
    MEC at 0.6/6, three times MEA's conductance, so pm sits about U_T/3 below vcm, beyond 3 sigma of
    the offset; and MEC's gate goes to vss while the hold is off (review H3).
43. **The traffic benches ran no traffic for an hour.** The duty's expression held `{period*50u}`, which
    ngspice reads as nothing inside a B-source, so vdet saw only the pattern, and the traffic rows read
    as rest (three runs of the built hold looked sound). Found because traffic25 and traffic75 gave
    the same margins to 0.01 mV. Fix: `({period}*50u)`, and each traffic bench prints dout's duty over
    the traffic's second half, held by a row (0.45 to 0.55, 0.7 to 0.8, 0.2 to 0.3).
44. **With a slow clamp the hold locked at the cold corner.** MEC at 0.6/6 (chosen so that pm sat U_T/3
    below vcm, review H2): 100 ms of 75 % ones at ss_cold ended with dout stuck at 1, the zeros 32.6 mV
    below vth (8 errors); 25 % ones at ss_hot left the zeros 3.1 mV from vth (1 error). Cause: at each
    rising edge of out, pm is kicked up through MEB. The clamp's time constant, C_pm / G_MEC, was about
    30 us at ss_cold, far longer than the comparator's 1.5 to 4 us delay, so most of the kick drained
    into sn once MEA's gate was back on ga, and pulled the baseline down. With MEA's gate on gb while
    held, nothing pulled it back. Fix: MEC at 2.4/2, a time constant of 1 to 2 us, so the clamp takes
    the kick before the hold releases. MEA's gate on gb keeps what the hold passes small under the
    op-amp's offset.
45. **With the clamp fast enough, 75 % ones still crept up at ss_hot.** MEC at 2.4/2, MEA's gate on gb
    only while held: the ones ended 9.5 mV from vth after 100 ms at ss_hot, still rising 1.3 mV in the
    last 5 ms (traffic75, schematic). Cause: each falling edge of out kicks pm down through MEB, and
    until the comparator engages the hold (4 to 8 us at ss_hot, longer as the ones near vth) MEA, still
    on ga, refills pm from sn. Fix: MEA's gate on gb for the whole 34 dB range, so its drive falls with
    out at the edge itself: 32.9 / 30.0 mV at ss_hot and 29.9 / 27.8 mV at ff_hot (schematic).
46. **A capacitor on pm ran the THD tone to the rail at ss_cold.** 40 fF from pm to vcm (4.5 x 4.5 um),
    tried against failure 45, cut the falling-edge kicks (22.7 mV at ss_hot), but in the 14 dB range pm
    then stored more charge each cycle of the THD tone: the thd bench's secant steps ran the baseline
    to the low rail at ss_cold and took the railed record as steady (model_thd, ss_cold, 2026-12-26).
    7 x 7 um left the baseline still moving at ff_hot. Not built. The thd bench now limits each secant
    step to 100 mV of out, and sulwick.thd refuses a record whose fundamental misses the swing the
    bench asked for by more than 10 %.
47. **On the extracted core, 75 % ones at ss_hot still crept towards vth.** The clean-clone CI run of
    2026-12-26 (a0ba570) gave 0 errors after 100 ms of 75 % ones at every corner, but the ones sat
    11.3 mV from vth at ss_hot (38.2 mV at ss_cold), where the schematic kept 32.9 mV. The extraction
    adds wiring capacitance on pm and its neighbours. Cause, found by deleting the extracted
    couplings of pm one at a time from a 10 ms record of 75 % ones at ss_hot (scratch runs of
    2026-12-26 on the extracted netlist): gax, MEC's gate, coupled 0.38 fF onto pm where its metal4
    line crossed pm's metal3 drop. Each release of the hold pulls gax from ga to vss just as the clamp
    opens, kicks pm down, and MEA refills pm from sn. The ones sat 32.6 mV from vth after 10 ms as
    drawn, 41.8 mV without that one coupling, 42.2 mV without it and gax's 4.25 fF to gan, and 31.3 mV
    without gan's 0.43 fF to pm (no gain). Fix: gax leaves MEC at the top of its gate and runs above
    the clamp, away from pm's drop and from gan (gax-pm 0.24 fF, gax-gan 0.81 fF as extracted). After
    100 ms of 75 % ones at ss_hot the ones sit 23.9 mV from vth and the zeros 40.5 mV (traffic75,
    extracted, `signoff sim` of 2026-12-26); balanced traffic at ss_hot 27.2 / 37.4 mV, 25 % ones at
    ss_hot 38.4 / 26.5 mV, 75 % ones at ff_hot 27.5 / 32.9 mV and at ss_cold 46.6 / 28.5 mV.

## The model's baseline

48. **The model's baseline under the THD row's tone missed at ss_hot, three times.** The row holds it
    within 10 mV of the transistors' (model_baseline).
    - Attempt 1, targets at 0.2 and 0.3 Vpp: 10.9 mV at ss_hot (CI run of 2026-12-26 on a0ba570).
      After gax was moved (failure 47) the same recipe gave 13.4 mV, with the THD agreement at
      1.495 dB against 1.5 (model_thd, ss_hot, `signoff sim` of 2026-12-26 on 6bdf72d).
    - Attempt 2, the upper target moved to 0.45 Vpp so that the row's 0.4 Vpp lies between the
      targets (scratch copy of the project): the fit failed, missing the baseline at 0.2 Vpp by 13.1
      mV and at 0.45 Vpp by 4.7 mV while it met both THD targets within 0.1 dB. From its four
      starts the fit found no coupling that makes the baseline fall with amplitude as fast as the
      transistors' does, which points to a mechanism the model lacks rather than to the fit. Not
      kept.
    - A diagnosis on transistors: with the junctions of pm taken out of the extracted netlist (the
      thd bench at ss_hot, scratch copies), the baseline under the tone moved from -99.6 mV to
      -104.0 mV without pm's junction in MEB's well (on out) and to -95.1 mV without those in MEA's
      and MEC's well (on vcm). The junctions are not the missing 13 mV.
    - Attempt 3, the gate's subthreshold slope factor nslope (fixed at 1.3) fitted from 1 to 2 with
      the couplings (scratch copy): THD agreement 0.62 dB at ss_hot, but the baseline 14.4 mV from
      the transistors', the misses at the targets about the same (-6.7 and +4.3 mV).
    After three attempts the row stays open with its best figure on the drawn circuit, 13.4 mV
    (signoff/pending).

## The hold under mismatch

49. **Under mismatch the held path drifts with the op-amp's offset.** 30 samples at ss_hot of 100 ms of
    75 % ones (doc/mismatch.md, run of 2026-12-26 on a1bf6df, extracted core): the ones' margin has mean
    14.0 mV and sigma 30.6 mV; 13 samples miss 13.7 mV and 8 make errors, two of them deaf (dout hardly
    rises during the traffic). At tt, 8 samples leave the zeros 11.3 mV from vth in sample 2. The drift
    of the first 10 ms grows with the first zero's level above vcm, 1.9 mV per mV, and changes sign
    near 0.4 mV. Likely cause, read from the circuit and not isolated by a run: while held, pm is
    clamped to vcm but sn sits at the op-amp's virtual ground, vcm plus its offset, and pm sits a
    little under vcm while MEB pulls on it;
    MEA, its gate on gb, still passes a current set by that difference for the 75 % of the time the
    hold is on, and the zeros' restore in the other 25 % does not undo it. With the ones near vth the
    hold stops engaging and the path then seeks the median, which leaves the ones above vth. The gax
    reroute (failure 47) removed an upward pump that had masked the downward half of this spread: on
    a0ba570 the 8 samples at tt kept the zeros 17.0 mV from vth. Not fixed: a clamp whose reference
    follows sn's own level (or a held MEA that passes far less) is a change of architecture and needs
    its review. Open: signoff/pending.

50. **MEA off while held locked the zeros below vth.** A scratch test of the first direction of the
    hold note's next change: MEA's gate pulled to vss while held, the gb gate opened by range AND NOT
    dout (a NAND2, an inverter and a pull-down added to a copy of the schematic netlist), 100 ms of
    75 % ones at ss_hot, nominal and 8 samples (`signoff sim --schematic` of 2026-12-26 on copies of
    the project). As drawn: one deaf sample (sample 7, ones 3.0 mV from vth, 8 errors), the rest 13.6
    mV or more. With MEA off while held: the zeros ended -19.7 to +1.9 mV from vth in every run, errors
    in 8 of 9, dout high through the whole traffic in four. With no path from sn while the carrier is
    on, what the edges and the release move into sn during the ones is never undone in time, and once
    the zeros reach vth the hold stays on (the lock of design failure 38, now with the fast clamp and
    vth at vcm - 20 mV). Not built.
51. **Clamping pm to sn with MEB off while held drifted the other way.** A second scratch test (copy of
    the schematic netlist, `signoff sim --schematic` of 2026-12-26): while held, MEC ties pm to sn
    instead of vcm, so MEA sees no offset, and MEB's gate leaves gb for fb through a transmission gate
    and a pull-down, so the median-seeking current stops. 100 ms of 75 % ones at ss_hot, nominal and 8
    samples: the ones ended -20.6 to +19.5 mV from vth (nominal -2.2 mV), dout's duty fell to 0.00 to
    0.73, sample 7 made 8 errors; the zeros kept 45.0 mV or more. Out rose through the traffic in every
    run, so what the switching moves into sn no longer cancels; the cause was not isolated. Not built.


## Benches with the carrier resolved

52. **Out's climb under the carrier came from the solver's tolerances.** A whole-chain record that
    resolved the carrier, reported with issue 18, showed out rising 5 to 7 mV a bit while the carrier
    was on, so that 75 % ones left the receiver deaf within 1 ms. It ran at the project's reltol 1e-4
    and abstol 1e-15 with standard-cell buffers driving settle and range; the solver's tolerance made
    the climb, not its defaults and not the circuit. With buf_2 cells on settle and range, scratch runs
    at tt of 2026-12-27 (extracted core, doc/resolution.md) moved out by +11.77 mV over 175 us of
    carrier at reltol 1e-4, +0.60 mV at 1e-5 and +0.24 mV at 1e-6. The project's carrier-resolved
    benches drive those pins through 1 kOhm from ideal sources, and there reltol 1e-4 is enough (+0.16
    mV). Scratch runs with the pins driven so (a copy of the decode34 run folder, extracted core, tt,
    200 us of the 20 mV carrier from the operating point, 2 ns steps) moved out by +27.9 mV with
    ngspice's defaults, +23.0 mV with abstol 1e-12 alone, +19.0 mV with reltol 1e-3 alone and +0.07 mV
    with gmin 1e-12 alone. At the project's tolerances out moved +0.06 mV, and +0.25 mV at reltol 1e-5.
    The summing node swings 6.7 mV peak to peak at 10 MHz, so its capacitances carry a tenth of a
    microampere of carrier current, and the climb needs only 14 pA on F's 0.14 pF, well inside what the
    looser tolerances accept. carrier75 with ngspice's defaults (`make tolerance`) leaves the ones 5.2
    mV (tt) and -1.0 mV (ff_hot) from vth, against 42.5 and 28.8 mV at the project's tolerances. Not a
    circuit fault, and the circuit is unchanged. Kept: the row carrier75 at every corner, the reason for
    the tolerances beside the `[spice]` options, and the datasheet's rule that a reltol ten times
    tighter must move out by no more than 1 mV.
