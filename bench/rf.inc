* RF side shared by the decode benches: a 10 MHz OOK generator behind 50 Ohm, an L-match and a DC block.
*
* L-match: 50 Ohm up to 1.3 kOhm at 10 MHz, loaded Q = sqrt(1300/50 - 1) = 5:
*   series L = Q*50/w = 3.98 uH (inductor Q of 40: 6.25 Ohm in series),
*   shunt C = Q/(w*1300) = 61.2 pF, termination 1.3 kOhm at the match's output.
* DC block: 3 pF from the match to rfin, the largest the pin table allows. At power-up rfin charges to
* M_R's gate (about 0.9 V) through R_b (about 300 kOhm) from the replica's 1 uA: a slew of
* (C_dc + C_rfin) * 0.9 V / 1 uA, then tau = R_b * (C_dc + C_rfin). The settle pulse may end only once
* vdet is within 0.2 mV of rest (10 mV at out in the 34 dB range): with C_rfin = 0.72 pF,
* 3.7 pF * (0.9 V / 1 uA + 300 kOhm * ln(0.9 V / 0.2 mV)) = 12.7 us, inside 20 us with room for the
* high-resistance corner. A 10 pF block failed the powerup bench at tt (vdet still 6.6 mV low at the
* end of settle; doc/design-failures.md).
* The generator: v(amp) * v(env) * sin(2 pi 10 MHz t); env (0..1) is the deck's OOK envelope with 100 ns
* edges, amp a DC source that the deck sets so that the gate amplitude is the row's (printed as
* vg_pk_mv). vrfac carries the AC probe that finds the network's gain at 10 MHz, and the gain bench's 5 kHz tone.
vamp amp 0 0.02
brf rf_emf 0 v = v(amp) * v(env) * sin(2 * 3.14159265358979 * 10e6 * time)
vrfac rf_gen rf_emf dc 0 ac 1 sin(0 0 5k)
rsrc rf_gen rf_a 50
lmatch rf_a rf_b 3.98u
rlq rf_b rf_m 6.25
cmatch rf_m 0 61.2p
rterm rf_m 0 1.3k
cblock rf_m rfin 3p
