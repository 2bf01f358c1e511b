# Review findings and the runs that show them

Each finding of the plan's review, the run that showed it closed on the first cut and its
state. Figures are from one `signoff run signoff/dogwood.toml` on the schematic of the first
cut (commit fc397ce), read from its `build/signoff/dogwood/spec/BENCH/CORNER/post.log`, unless
another run is named. The later findings, V1 to V6 and P1 to P9, and the figures of the
drawn core are in `doc/design_review.rst`, `enc.md`, `mismatch.md` and `crossings.md`.

| id | run | figures | state |
|---|---|---|---|
| R1 | `signoff sim signoff/dogwood.toml reset_op --corner C` at tt, ss_cold, ff_hot; leak and lin | V_SG of one unit at 0.1/1/10/30 nA: tt 0.759/0.897/1.052/1.158 V, ss_cold 0.837/0.966/1.111/1.212 V, ff_hot 0.648/0.793/0.966/1.081 V (`reset_operating_point.md`). Highest CSAOUT: lin 1.260 V, leak (30 nA) 1.241 V, both at ss_cold; gain at 30 nA within 1.1 % of 1 nA, so no lock-up | closed |
| R2 | lin | lowest SHOUT 0.307 V (ff_hot), 0.365 V (tt), 0.416 V (ss_cold); INL 0.11 % FS worst | closed |
| R3 | enc | at ff_hot: R_F2 89, R3 61, R4 23 e- (enc_rf2_e, enc_r3_e, enc_r4_e); MIN 56, M1 74, M2 15 e- | closed |
| R4 | leak | CSAOUT decay after the last of four 50 fC pulses 25 us apart: 6.1 us at tt against 16.9 us for a 1 fC pulse (tau_train_ratio 0.36, the Riccati speed-up); highest CSAOUT in the train 1.13 V (ss_cold) | closed |
| R5 | ripple | CSAOUT / SHOUT / OUT ripple in uV: tt 205/186/239, ss_cold 555/467/510, ff_hot 225/208/324; ripple_e 467 e- at ss_cold against 500 | closed, 7 % margin at ss_cold |
| R6 | enc | at ff_hot: tia_amp 86, int_amp 140 e- | closed; the integrator's op-amp is the largest single share |
| R7 | pulse | OUT baseline 558 mV (tt), 599 mV (ss_cold), 507 mV (ff_hot) at 1 nA; VINREP within 2.2 mV of V(IN) at every corner (operating point) | closed; the op-amps' offsets under mismatch are not yet run on the baseline |
| R8 | lin, 8 mismatch samples at tt | INL 0.053 to 0.067 % FS | closed |
| R9 | stab | pm_csa_hold_deg 94 (tt), 97 (ss_cold), 89 (ff_hot) | closed |
| R10 | wake | runs to 305 us; pulses at 60 us after the release and at 285 us, held to an always-on channel of the same run: gain error 0.36 %, baseline error 0.011 mV worst | closed |
| S1 | lin | worst INL over 0.1, 1 and 10 nA, each 1 to 50 fC; highest CSAOUT 1.260 V at ss_cold | closed |
| S2 | wake | reference channel with its switch open from the start (see R10). Shown on a copy whose macro holds its CFRST input at DVDD, so that its switch never opens (not committed): `signoff sim signoff/dogwood.toml wake --corner ff_hot` gave baseline_err_mv 17.5 and gain_err_pct 58.5, both rows missed, and the own row wake_swf_open found no edge | closed |
