# The model's sweep: gain and INL from 1 to 50 fC at 0.1 to 30 nA

## Run with the filtered bias (commit 2bdd911's circuits)

`make model-sweep` on the circuits and benches of commit 2bdd911 (the bias filters, IBCSA at
20 uA, the core's tie-down diode, IREF from the benches' PMOS mirror), the same commands as
below:

| I_DET (nA) | pulses | lowest gain (mV/fC) | highest gain (mV/fC) | gain at 10 fC (mV/fC) | slope (mV/fC) | INL (% FS) | INL on the lin bench's charges (% FS) |
|---|---|---|---|---|---|---|---|
| 0.1 | 50 | 7.5798 | 7.5916 | 7.5899 | 7.5796 | 0.027 | 0.025 |
| 1 | 50 | 7.5652 | 7.5712 | 7.5691 | 7.5645 | 0.009 | 0.006 |
| 3 | 50 | 7.5638 | 7.5688 | 7.5638 | 7.5682 | 0.022 | 0.018 |
| 10 | 50 | 7.5715 | 7.5876 | 7.5739 | 7.5877 | 0.038 | 0.034 |
| 30 | 50 | 7.6105 | 7.6253 | 7.6140 | 7.6260 | 0.029 | 0.022 |

Failed pulses: none. Against the transistors at tt (`make curves`, build/curves/curves.md, the
same circuits): gain for 10 fC against 1 nA's +0.328 / +0.218 / +1.025 % at 0.1 / 10 / 30 nA
(model +0.275 / +0.063 / +0.593 %); INL 0.079 / 0.096 / 0.099 % FS at 0.1 / 1 / 10 nA (model
0.025 / 0.006 / 0.034 %). As before, the model holds the gain shift within a factor of about
2 and is no stand-in for the lin bench at 1 and 10 nA. The sections below are the record of
commit e8d1df5's circuits.

## Run of commit e8d1df5

From the model (`model/dogwood_fe.sv`, Icarus) with parameters from the extracted core's block
runs at tt: `make model-sweep` on commit e8d1df5's tree, which runs
`signoff sim signoff/dogwood.toml model --corner tt --out build/sim_model_tt` and then
`tclsh scripts/model_sweep.tcl build/sim_model_tt/spec/model/tt/model.par build/model_sweep
doc/model_gain_inl.png`. Each point is one 10 ns pulse of 1 to 50 fC (every 1 fC) on a
settled channel, 250 runs, noise off. INL is the largest residual from the least-squares line
in % of the largest peak, over the 50 charges and over the lin bench's eight (1, 2, 5, 10, 20,
30, 40, 50 fC).

| I_DET (nA) | pulses | lowest gain (mV/fC) | highest gain (mV/fC) | gain at 10 fC (mV/fC) | slope (mV/fC) | INL (% FS) | INL on the lin bench's charges (% FS) |
|---|---|---|---|---|---|---|---|
| 0.1 | 50 | 7.6047 | 7.6148 | 7.6132 | 7.6045 | 0.022 | 0.019 |
| 1 | 50 | 7.5942 | 7.5979 | 7.5965 | 7.5939 | 0.004 | 0.003 |
| 3 | 50 | 7.5936 | 7.5984 | 7.5936 | 7.5981 | 0.019 | 0.016 |
| 10 | 50 | 7.6013 | 7.6144 | 7.6034 | 7.6146 | 0.030 | 0.027 |
| 30 | 50 | 7.6338 | 7.6450 | 7.6365 | 7.6455 | 0.021 | 0.016 |

Failed pulses: none.

![gain and INL against charge, model, tt](../doc/model_gain_inl.png)

## Against the transistors

The transistors' figures are those of the extracted core at tt (`signoff sim`, benches/leak.sp
and benches/lin.sp, other blocks from schematics). Model: this sweep.

Gain for 10 fC against 1 nA's:

| I_DET (nA) | transistors (leak) | model | model / transistors |
|---|---|---|---|
| 0.1 | +0.270 % | +0.220 % | 0.81 |
| 10 | +0.238 % | +0.091 % | 0.38 |
| 30 | +0.964 % | +0.527 % | 0.55 |
| spread 0.1 to 10 nA (leak.gain_shift_pct) | 0.270 % | 0.220 % | 0.81 |

Gain against charge (mV/fC at 1, 2, 5, 10, 20, 30, 40, 50 fC) and INL on those eight charges:

| I_DET | transistors (lin) | INL | model | INL | model / transistors, INL |
|---|---|---|---|---|---|
| 0.1 nA | 7.615 7.614 7.614 7.613 7.612 7.610 7.607 7.603 | 0.033 % | 7.615 7.615 7.614 7.613 7.611 7.609 7.607 7.605 | 0.019 % | 0.58 |
| 1 nA | 7.598 7.597 7.596 7.593 7.587 7.581 7.577 7.576 | 0.036 % | 7.598 7.598 7.597 7.596 7.595 7.594 7.594 7.595 | 0.003 % | 0.08 |
| 10 nA | 7.605 7.606 7.608 7.611 7.619 7.626 7.634 7.641 | 0.070 % | 7.601 7.602 7.602 7.603 7.606 7.609 7.611 7.614 | 0.027 % | 0.39 |

What it shows:

- Met within a factor of about 2: the gain's spread from 0.1 to 10 nA (0.22 against 0.27 %),
  the gain at 0.1 nA, the rise to 30 nA (0.53 against 0.96 %, a factor 1.8), and at 0.1 nA the
  gain's fall with charge (-0.13 against -0.16 % from 1 to 50 fC) and INL (0.019 against
  0.033 % FS). The absolute gains at 1 fC agree within 0.05 % at all three leakages.
- Missed: at 10 nA the gain for 10 fC (+0.09 against +0.24 %), the rise with charge (+0.17
  against +0.47 %) and INL (0.027 against 0.070 % FS), each a factor 2.6 to 2.8 under; at
  1 nA the fall with charge (-0.05 against -0.29 %, a factor 6 under) and INL (0.003 against
  0.036 % FS, a factor 12 under).
- Where the model's figures come from: almost all from the charge amplifier's share against
  CSAOUT's level (csa.sp at four leakages, `notes/model.md`); the shaper's and the
  integrator's gain at the leakage adds under 0.07 %, their static laws are flat to 0.03 %,
  and the reset's own tail against the compensation is -0.11 % of the charge spread over
  C_F/g_m1. The share is a small-signal figure taken at four steady levels and applied to
  CSAOUT's instantaneous level; the fall at 1 nA and the steeper rise at 10 nA are larger-
  signal effects that it does not hold (the charge amplifier's and the reset's behaviour
  while CSAOUT swings up to 160 mV in the 10 ns pulse), and the gain at 1 nA depends on how
  the share runs between the levels (the cubic, attempt 7 in `notes/model.md`).
- The model is therefore an estimate of the gain shift against the leakage and of INL at
  0.1 nA, no stand-in for the lin bench at 1 and 10 nA.

Earlier record (commit 2cc5405's tree, before the share against the level): 0.02 % gain shift
and 0.001 % FS INL at every leakage; the run took 74 s on one core.
