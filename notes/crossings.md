# Crossings of the ranges

The lock's corners pair the slow process with low supply and cold, and the fast process with
high supply and hot, each with the passives that follow the process. The specification's
ranges allow other pairings, so `make crossings` runs the short benches of every block (pulse,
stab, lin, enc, ripple, ipd) once at five crossings, outside CI; signoff/crossing.toml keeps
the INL case of ss_rc_low as rows in CI (below). It writes its own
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

## Second run, before the filtered bias and the modes

Extracted core, every other block from its schematic, on the tree of that time (`make
crossings`). Every row held at every crossing. The tt-only rows main_typ and iact are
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
50 fC pulse least well. It was taken then as a margin to watch; on the later tree (filtered
bias, modes) it became a miss, below. The gain stays inside 6.8 to
8.5 mV/fC at every crossing, with 0.2 % to spare at ff_cold_high and ss_hot_low.

## INL at ss_rc_low: the integrator's pull-up

On the tree with the filtered bias and the modes (commit be95c95), the lin bench at
ss_rc_low gave INL 1.018 % FS at 10 nA with its 5 ns step and 0.994 % at 1 ns, 1.048 % at
mismatch sample 2 (1 ns), and 1.485 % in the 0.5 us mode. `make crossings` had not been run
since the second run above. At 50 fC the integrator's class-A output stage sourced only
M6's 34 uA while OA rose through the 14.4 pF Miller cap, C3 and C_OUT: n1 fell from 0.62
to 0.17 V, M5 cut off, SUM left virtual ground by 250 mV and the gain jumped 2 % at 50 fC.

The case is now three rows of its own in `signoff/crossing.toml` (run by CI): the lin
bench at 10 nA alone with a 1 ns step, nominal, with four fixed-seed mismatch samples, and
in the 0.5 us mode. Attempts, each `signoff sim signoff/crossing.toml lin --corner
ss_rc_low` on a scratch tree (schematic, core extracted); nominal / worst mismatch sample /
0.5 us mode, % FS:

| attempt | int_amp second stage | ss_rc_low INL | 0.5 us mode at ff_hot | kept |
|---|---|---|---|---|
| 0 | M6 14 units (34 uA) | 0.994 / 1.048 / 1.485 | 0.286 | - |
| 1 | M6 20 units | 0.083 / 0.083 / 0.478 | 0.555 | no: 15 uA more than attempt 3 needs |
| 2 | M6 16 units | 0.114 / 0.113 / 0.254 | 0.448 | no: 14 % above the current that ran out |
| 3 | M6 18 units (44 uA) | 0.094 / 0.093 / 0.418 | 0.523 | yes |
| 4 | M6 18 and M5 13 units (M5 at its old current density) | 0.094 / 0.094 / 0.416 | 0.522 | no: no change |

(The 0.5 us column is `signoff sim signoff/dogwood.toml lin --corner ff_hot --at tsel=0.5
--samples 0`, its worst leakage.) In the 0.5 us mode at ff_hot the gain compresses at
50 fC with every M6: a probe run at 50 fC and 1 nA shows SUM 82 mV off virtual ground with
14 units and 70 mV with 18 units, n1 swinging 148 and 71 mV, so the first stage is near the
edge of its linear range in that mode. With 14 units the output stage's onset of slewing,
which expands the gain, likely offset part of that compression. The row inl_05 (1 % FS)
holds with 0.523 % at ff_hot.

## Run of commit 9df1887

Extracted core, every other block from its schematic (`make crossings JOBS=7`, on the tree
of commit 9df1887 with M6 at 18 units). Every row held at every crossing; the tt-only rows
main_typ, tpeak_05 and tpeak_2 are judged against these corners by `signoff sim` too, and
their misses there mean nothing. INL is the lin bench's worst over 0.1, 1 and 10 nA at its
5 ns step; the lowest phase margin is over all loops and modes.

| crossing | ENC (e-) | ripple (e-) | INL 1 / 0.5 / 2 us (% FS) | gain shift 0.5 us (%) | tpeak (us) | gain (mV/fC) | lowest PM (deg) | lowest SHOUT (V) | ipd (nA) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 177 | 98 | 0.288 / 0.590 / 0.195 | 2.74 | 0.875 | 8.31 | 60.8 (tia, 2 us) | 0.266 | 0.36 |
| ss_hot_low | 194 | 78 | 0.054 / 0.212 / 0.053 | 1.21 | 1.259 | 6.78 | 69.3 (tia, 2 us) | 0.327 | 0.26 |
| ff_cold_high | 159 | 92 | 0.114 / 0.500 / 0.144 | 2.25 | 0.810 | 8.46 | 65.0 (tia, 2 us) | 0.298 | 0.80 |
| ss_rc_low | 159 | 127 | 0.226 / 0.578 / 0.159 | 2.92 | 0.778 | 8.36 | 63.4 (tia, 2 us) | 0.358 | 0.26 |
| ff_rc_high | 196 | 68 | 0.155 / 0.417 / 0.116 | 0.89 | 1.335 | 6.80 | 71.0 (tia, 2 us) | 0.272 | 0.80 |

The gain shift of the 0.5 us mode at ss_rc_low, 2.92 % against 3 %, is the closest margin
here; it was 2.91 % before the integrator's change (the lin run of the first attempt above
at 5 ns). `signoff run signoff/crossing.toml` on the same tree: inl_ss_rc_low 0.094 % FS,
inl_ss_rc_low_mismatch 0.085 to 0.093 % FS, inl_05_ss_rc_low 0.418 % FS.
