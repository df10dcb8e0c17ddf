* generator: v(amp) * v(env) * sin(2 pi 10 MHz t), amp set by the deck for the row's gate amplitude;
* vrfac carries the AC probe for the network gain and the gain bench's 5 kHz tone
vamp amp 0 0.02
brf rf_emf 0 v = v(amp) * v(env) * sin(2 * 3.14159265358979 * 10e6 * time)
vrfac rf_gen rf_emf dc 0 ac 1 sin(0 0 5k)
rsrc rf_gen rf_a 50
* L-match, 50 Ohm up to 1.3 kOhm at 10 MHz, loaded Q = sqrt(1300/50 - 1) = 5:
* L = Q*50/w = 3.98 uH with an inductor Q of 40 (6.25 Ohm), C = Q/(w*1300) = 61.2 pF
lmatch rf_a rf_b 3.98u
rlq rf_b rf_m 6.25
cmatch rf_m 0 61.2p
rterm rf_m 0 1.3k
* DC block, the largest the pin table allows. At power-up rfin charges to M_R's gate (about 0.9 V)
* through R_b (about 300 kOhm) from 1 uA, and must come within 0.2 mV of rest (10 mV at out in the
* 34 dB range) before settle ends: with C_rfin = 0.72 pF that takes
* 3.7 pF * (0.9 V / 1 uA + 300 kOhm * ln(0.9 V / 0.2 mV)) = 12.7 us. A 10 pF block failed powerup at tt.
cblock rf_m rfin 3p
