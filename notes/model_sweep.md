# The model's sweep: gain and INL from 1 to 50 fC at 0.1 to 30 nA

From the model (`model/dogwood_fe.sv`, Icarus) with parameters from the extracted core's block
runs at tt: `make model-sweep` on commit 2cc5405's tree, which runs
`signoff sim signoff/dogwood.toml model --corner tt --out build/sim_model_tt` and then
`tclsh scripts/model_sweep.tcl build/sim_model_tt/spec/model/tt/model.par build/model_sweep
doc/model_gain_inl.png`. Each point is one 10 ns pulse of 1 to 50 fC (every 1 fC) on a
settled channel, 250 runs, noise off. INL is the largest residual from the least-squares line
in % of the largest peak.

| I_DET (nA) | pulses | lowest gain (mV/fC) | highest gain (mV/fC) | gain at 10 fC (mV/fC) | slope (mV/fC) | INL (% FS) |
|---|---|---|---|---|---|---|
| 0.1 | 50 | 7.6478 | 7.6479 | 7.6479 | 7.6478 | 0.000 |
| 1 | 50 | 7.6475 | 7.6477 | 7.6477 | 7.6475 | 0.001 |
| 3 | 50 | 7.6471 | 7.6475 | 7.6475 | 7.6471 | 0.001 |
| 10 | 50 | 7.6466 | 7.6470 | 7.6469 | 7.6466 | 0.001 |
| 30 | 50 | 7.6459 | 7.6462 | 7.6462 | 7.6459 | 0.001 |

Failed pulses: none. The run took 74 s on one core.

![gain and INL against charge, model, tt](../doc/model_gain_inl.png)

What it shows: in the model the compensation passes N times the charge at any leakage and
charge; the gain moves by 0.02 % from 0.1 to 30 nA (the reset's tail from I_M2/I_M1 = 24.013
against C_O/C_F times the amplifier's share, 24.026) and the INL stays under 0.001 % FS, a
parabola of 0.0005 % from the reset's charge-dependent tail. The transistors give 0.42 %
gain shift (0.1 to 10 nA), 1.09 % to 30 nA and 0.12 % FS INL (README, leak and lin). The
model lacks what sets those (op-amp nonlinearity, swing limits, I_M2/I_M1 moving with the
leakage), so this record says only that the reset and its compensation, as modelled, add no
nonlinearity of their own; it is no estimate of the circuit's INL.
