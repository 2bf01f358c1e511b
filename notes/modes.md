# Peaking-time modes and the test pulse: records

Figures are from `signoff sim signoff/dogwood.toml BENCH --corner C --at tsel=T` on the tree
named (core extracted, every other block from its schematic) unless a line names another run.
The sign-off figures of every row are in the datasheet with their run.

## The modes' elements

| | 0.5 us | 1 us | 2 us |
|---|---|---|---|
| TSEL[1:0] | 01 | 00 | 10, 11 |
| R_F2 | 47 kohm (MSH shorts 121 kohm) | 168 kohm (MSL shorts R_F2L) | 249 kohm |
| C_F2 | 5.76 pF | 5.76 pF | 8.64 pF (C_F2X 2.88 pF through R_SX 30 kohm) |
| C3 | 1.15 pF (C3M parked) | 4.13 pF | 11.3 pF (C3X 7.2 pF) |
| R3, R4 | 30, 127 kohm | 30, 127 kohm | 30, 127 kohm |
| gain at OUT, of the 1 us mode's | 0.75 | 1 | 0.65 |
| leakage term at OUT, of the 1 us mode's | 0.28 | 1 | 1.48 |

## Peaking time: attempts

| attempt | change | tpeak 0.5 / 1 / 2 us mode at tt | run | kept |
|---|---|---|---|---|
| 1 | tau2 and tau3 exactly x 0.5 and x 2 (R_F2's half shorted, C3 halved; C_F2 and C3 doubled) | 0.665 / 1.015 / 1.711 us | pulse, tree before 9d4c7b1 | no: the charge amplifier's rise and the 88 ns output pole add about 0.3 us to every mode |
| 2 | x 0.30 for the 0.5 us mode; C_F2 and C3 x 2.5 for the 2 us mode | 0.519 / 1.015 / 2.061 us | same | superseded |
| 3 | x 0.28; C_F2 x 2.5, C3 x 2.75 | 0.504 / 1.015 / 2.011 us | same, 9d4c7b1 | yes, until the shaper's margin (next table) |
| 4 | 2 us: R_SX 30 kohm in series with C_F2X | 2 us mode 1.918 us, then C3X 7 units: 2.011 us | same | yes |
| 5 | 2 us: R_F2 x 1.48 and C_F2 x 1.5 in place of C_F2 x 2.5 (ENC, below) | 2.028 us (1.674 to 2.431 over the corners) | twous branch, 27c3036 | yes |

## The shaper's phase margin in the 2 us mode

| attempt | change | pm_tia at ff_hot | run |
|---|---|---|---|
| 1 | C_F2X 5.76 pF directly across | 50.3 deg | stab --at tsel=2, before 9d4c7b1 |
| 2 | R_SX 10 kohm in series with it | 53.3 deg | same |
| 3 | R_SX 20 kohm | 58.2 deg | same |
| 4 | R_SX 30 kohm, C_F2X 8.64 pF | 60.6 deg (67 tt, 73 ss_cold) | same, 9d4c7b1 |
| 5 | R_SX 30 kohm, C_F2X 2.88 pF, R_F2L | 61.1 deg (68 tt, 73 ss_cold) | twous branch, 27c3036 |

## ENC of the 2 us mode

| attempt | change | ENC tt / ss_cold / ff_hot (e-) | run | kept |
|---|---|---|---|---|
| 1 | C_F2 x 2.5 alone: gain 0.40 of the 1 us mode's | 261 / 272 / 257 | `make curves` (scripts/curves.tcl), a48606b | no: noisier than the 1 us mode even at 0.1 nA (191 against 129 e- at tt): R3 72, int_amp 53, R_OUT 42, R4 35 e- at tt |
| 2 | R_F2 x 1.48 (R_F2L 112 kohm: x 1.67 first) and C_F2 x 1.5: gain 0.65 | 224 / 236 / 218 | enc --at tsel=2, twous branch | yes (reviewed, N1 to N5) |

## Switches (mode_sw bench, 10 nA, at each mode's operating point)

On-resistance of the closed switches in the signal path, ss_cold (worst) / tt / ff_hot: MSH
(0.5 us) 0.73 / 0.31 / 0.22 kohm against 47 kohm; MSHB (C3M, 1 and 2 us) 0.73 / 0.31 / 0.22
kohm with 2.98 pF (2.2 ns at most); MLG of the shaper and of the integrator (2 us) 0.36 / 0.16
/ 0.11 kohm; MSL (R_F2L's short, 0.5 and 1 us) 0.29 / 0.14 / 0.10 kohm. An open switch at the
operating point has a few mV across it: its leakage is under 1e-4 pA even at ff_hot, 70 C.
The test-pulse mux with TPEN low holds AVDD between TP and INJ: 2.8 pA at ff_hot at L 0.5
(0.42 nA at tt at L 0.15). Run: `signoff sim signoff/dogwood.toml mode_sw --corner
tt,ss_cold,ff_hot`, trees of 674ea79 and 27c3036.

## Power-down

The mode decoder at L 0.15 drew 22.6 nA at ff_hot, 70 C (ipd 23.0 nA; found by replacing each
new cell in a scratch copy of the ipd deck's operating point: without the decoder 0.78 nA);
at L 1, with the mux at L 0.5, ipd is 0.79 nA (`signoff sim ... ipd`, the tree of 674ea79).

## Test pulse

- C_INJ: a cap_mim_m3_1 of 4.16 x 4.16 um in the core's dummy ring below C_F, 37 fF at tt; the
  extraction adds 2.8 fF from its plate's edges to IN, so the injection is 40 fF. At 4.32 um
  (40 fF of MIM) a 1.25 V step gave 53.4 fC (scratch pulse deck with TPEN high).
- Injected charge against the detector's own 10 fC pulse in the same run (tp bench):
  0.25 V: 9.99 / 11.50 / 8.59 fC; 1.25 V: 49.8 / 57.5 / 42.7 fC (tt / ss_cold / ff_hot): the
  MIM's corner, -14.7 % and +16.3 % for a 4.3 um unit in the kit's models at cap low and
  high. OUT per volt of TP: 302 / 314 / 286 mV/V. With TPEN low: a few nV at OUT.
- C_INJ adds 0.3 e- to ENC at tt (174.0 against 173.7 e-, enc at tt with and without it).

## Gain shift in the 0.5 us mode (a record, not traced to its end)

shift_05 is 2.49 % at ff_hot (1.13 at ss_cold, 1.58 at tt), against 0.60 % in the 1 us mode
and 1.09 % in the 2 us mode (run of commit 048bcbf). At ff_hot the 10 fC gain falls from 6.07
to 6.04 to 5.93 mV/fC as I_DET goes 0.1, 1, 10 nA. It is not the charge amplifier's speed:
in the same run's lin tables (ff_hot, 0.5 us) CSAOUT's 10-90 % rise for 10 fC is 130, 138 and
130 ns at 0.1, 1 and 10 nA. Left open: the copy's error while IN and SHIN differ during the
pulse (M1's conductance grows with I_DET), and the tail of the compensation's mismatch with
the reset's time constant near the 0.5 us shaping.

## CI

`.ci/run` on a clean clone with an empty HOME:
- commit 1776ba8: rc 0 in 26 min 43 s (spec 999 s, faults 570 s), against 19 min 18 s before
  the modes;
- commit 7c6f6c2 (code unchanged in what it runs): rc 0 but 30 min 12 s (spec 1154 s, faults
  622 s, 171 against 149 min of CPU for the same work);
- commit 8f817ae, with lin's charge at 1 us and its record to 7 us (the same figures at tt)
  and startup_avdd_late's clock stopped after 72 cycles (settle 33.04 against 33.02 us at
  ss_cold): rc 0 in 24 min 20 s (spec 973 s, faults 446 s). The faults stage is set by
  avdd_ok_strapped, whose three start-up runs go one after another.
