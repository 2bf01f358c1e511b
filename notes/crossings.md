# Crossings of the ranges

The lock's corners pair the slow process with low supply and cold, and the fast process with
high supply and hot, each with the passives that follow the process. The specification's
ranges allow other pairings, so we ran the short benches of every block (pulse, stab, lin,
enc, ripple, ipd) once at five crossings, outside CI, with `make crossings`. It writes its own
configuration (build/crossings/crossings.toml, the channel's configuration with the crossings
as extra corners) and runs `signoff sim` on it without mismatch samples. The wake and start-up
benches were not run at the crossings.

| crossing | process | AVDD (V) | temp (C) | R and C | DVDD (V) |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 70 | low | 1.98 |
| ss_hot_low | ss | 1.62 | 70 | high | 1.98 |
| ff_cold_high | ff | 1.98 | 0 | low | 1.62 |
| ss_rc_low | ss | 1.62 | 0 | low | 1.98 |
| ff_rc_high | ff | 1.98 | 70 | high | 1.62 |

## First run, on the first cut

Schematic, with the wire-load estimates, before the noise work and the drawn core (`make
crossings` with the mismatch samples of lin; INL here is the nominal run). Every row held except
ripple at ss_rc_low.

| crossing | ENC (e-) | ripple (e-) | INL (% FS) | tpeak (us) | gain (mV/fC) | lowest PM (deg) | ipd (nA) |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 315 | 365 | 0.111 | 0.855 | 8.48 | 62.8 (int) | 0.34 |
| ss_hot_low | 325 | 275 | 0.037 | 1.279 | 6.80 | 72.2 (int) | 0.23 |
| ff_cold_high | 275 | 217 | 0.104 | 0.804 | 8.56 | 65.2 (int) | 0.70 |
| ss_rc_low | 276 | **598** | 0.115 | 0.759 | 8.54 | 64.0 (int) | 0.23 |
| ff_rc_high | 330 | 122 | 0.028 | 1.365 | 6.78 | 73.7 (int) | 0.70 |

Ripple at ss_rc_low missed its row (598 e- against 500). The slow process at 1.62 V left the
charge amplifier's fold node with the most supply coupling (CSAOUT 551 uV), and the short R C
made the shaping pass more of the 1 MHz tone. The mend is the one that closed the ripple
margin at ss_cold: the IBCSA mirror's cascode and more mirror headroom in the bias block, and
the quieter bias lines of csa_amp (`plan_changes.md`). ENC was above the 300 e- design target at
three crossings, with the largest integrator share at ff_rc_high (183 e-).

## Final run

Extracted core, every other block from its schematic, on the tree of this record
(`make crossings`). Every row held at every crossing. The tt-only rows main_typ and iact are
judged against these corners by `signoff sim` too; their misses there mean nothing.

| crossing | ENC (e-) | ripple (e-) | INL (% FS) | tpeak (us) | gain (mV/fC) | lowest PM (deg) | lowest SHOUT (V) | ipd (nA) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 229 | 151 | 0.118 | 0.860 | 8.38 | 68.8 (tia) | 0.254 | 0.30 |
| ss_hot_low | 227 | 127 | 0.041 | 1.250 | 6.81 | 76.3 (tia) | 0.321 | 0.21 |
| ff_cold_high | 199 | 85 | 0.525 | 0.801 | 8.49 | 73.5 (tia) | 0.286 | 0.69 |
| ss_rc_low | 203 | 256 | 0.429 | 0.762 | 8.44 | 71.3 (tia) | 0.344 | 0.21 |
| ff_rc_high | 227 | 67 | 0.044 | 1.330 | 6.81 | 76.8 (tia) | 0.268 | 0.69 |

Ripple at ss_rc_low is now 256 e-, so that case holds. It is not kept as a row of its own,
because a fourth corner in the channel's configuration would hold every row there and lengthen
CI by a third; this record and `make crossings` stand for it.

The INL at ff_cold_high and ss_rc_low, 0.43 to 0.52 % FS at every leakage, is four times the
0.12 % of the lock's corners and half the row. Both crossings have the short R C and a cold,
fast integrator loop, in which the integrator's slower op-amp (14.4 pF Miller cap) follows a
50 fC pulse least well. It is a margin to watch, not a miss. The gain stays inside 6.8 to
8.5 mV/fC at every crossing, with 0.2 % to spare at ff_cold_high and ss_hot_low.
