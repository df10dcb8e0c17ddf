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

## Benches (measurement slips, not circuit faults)

15. **The loop bench read a phase margin of 8 deg.** The RF port's AC probe was left on beside the
    injection source, so two sources drove the loop. Fix: the probe is off in the loop bench: 98 and
    108 deg (loop, tt).
16. **gain34 read 33.34 dB in the chain against 33.89 dB alone.** A 5 kHz probe at rfin also reaches
    the vcm pin through R_b and the replica, and the PGA amplifies vdet against vcm. Fix: the gain is
    taken as (out - vcm)/(vdet - vcm), the PGA's own gain (gain, tt: 33.88 dB).
17. **Values kept with `let` vanished** once the next analysis opened a new plot. Fix: constants kept
    as ngspice variables, figures echoed right after their analysis.
