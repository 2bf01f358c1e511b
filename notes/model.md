# The real-number model and its agreement with the transistors

`model/dogwood_fe.sv` is a timed real-number model of the macro (1 ns fixed step, Icarus
`iverilog -g2012`). Its parameters come from the command bench `model`
(`scripts/model.tcl`), which at each corner simulates the blocks with the extracted core and
the other blocks' schematics (`benches/model/*.sp`), fits them, writes `model.par` in its run
folder, runs the model on 10 fC at 1 nA (`model/tb_pulse.sv`) and the whole channel's
`benches/pulse.sp` on transistors, and prints `peak_err_pct` (row model_agree, at most 3 %) and
`gain_mv_fc` (row model_gain). Without a parameter file the model takes the tt run's
parameters, typed in as defaults.

## Block runs and what each gives

| deck | drive and load | gives |
|---|---|---|
| levels.sp | whole channel, no signal | operating point at 0.1, 1, 10, 30 nA (IN, CSAOUT, SHIN, SHOUT, OUT, VGG, FOLD), AVDD to OUT at 1 MHz (AC), OUT in power-down |
| core.sp | fe_core, pins held at the 1 nA levels | M1's and M2's current against CSAOUT (EKV fit, I_M2/I_M1), C_F and C_O (AC at 1 MHz), SWF + RSW with CFRST at AVDD |
| csa.sp | detector 2 pF and I_DET into IN; shaper and integrator as load, a 0 V source reads SHIN's current | charge gain N k0 and the closed-loop rise 1/(1 + a1 s + a2 s^2), fitted 10 kHz to 3 MHz |
| shaper.sp | N I_DET + AC into SHIN through C_O; integrator and 2 pF as load; shaper_fb around an ideal amplifier beside it | R_F2 and tau2 of the passives; the real stage fitted as -R/((1 + tau s)(1 + a1 s + a2 s^2)) |
| integ.sp | driven by the shaper as in the channel, 2 pF at OUT; integ_fb around an ideal amplifier beside it | A_I, tau3 and R_OUT (C_OUT + 2 pF) of the passives; the real stage fitted as A/((1 + tau3' s)(1 + tau_out s)(1 + tau_r s)) |
| noise.sp | whole channel, .noise as in benches/enc.sp | output rms and |v(out)/i(IN)|^2, the white current at IN that the model's noise is sized from |
| ../pulse.sp | whole channel | the transistors' peak for 10 fC at 1 nA |

## Figures of the three corners

From `signoff sim signoff/dogwood.toml model --corner C --out build/sim_model_C` on commit
2cc5405's tree (model bench; core extracted, other blocks from schematics).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors: peak (mV) / peaking time (us) | 75.93 / 1.006 | 68.51 / 1.185 | 83.98 / 0.855 |
| model: peak (mV) / peaking time (us) | 76.48 / 1.016 | 69.01 / 1.196 | 84.60 / 0.862 |
| peak_err_pct (row model_agree, at most 3) | 0.724 | 0.736 | 0.733 |
| gain_mv_fc (row model_gain, 6.2 to 9.2) | 7.648 | 6.901 | 8.460 |
| C_F (fF), C_O/C_F, I_M2/I_M1 | 313.2, 23.968, 24.013 | 352.7, 23.972, 24.014 | 276.3, 23.964, 24.013 |
| charge amplifier: rise a1 (ns) | 45.6 | 41.9 | 57.4 |
| shaper: tau2 passives / fitted (us), rise (ns) | 0.966 / 0.954, 23.6 | 1.179 / 1.166, 25.1 | 0.771 / 0.762, 22.5 |
| integrator: tau3 passives / fitted (us) | 0.524 / 0.681 | 0.640 / 0.804 | 0.417 / 0.571 |
| output pole passives / fitted (ns), rise (ns) | 88.2 / 97.5, 30.2 | 104.7 / 121.0, 25.0 | 72.7 / 66.9, 44.7 |
| worst fit error, 10 kHz to 3 MHz (%): csa, shaper, integ | 2.4, 1.1, 0.6 | 1.7, 1.1, 1.0 | 3.3, 1.4, 2.2 |
| OUT baseline at 0.1 to 30 nA, chain against channel, worst (mV) | 0.29 | 0.20 | 1.01 |

The fitted integrator pole tau3' lies 0.15 us above R4 C3: the integrator op-amp's finite
gain-bandwidth adds about (1 + A_I)/w_u. The fitted output pole differs from R_OUT (C_OUT +
2 pF) by the op-amp's output resistance in series with R_OUT. The model's baseline at 1 nA
equals the channel's by construction (out0 is taken there); the other leakages are a check.

## Attempts

Attempts 1 to 3 ran `tclsh scripts/model.tcl` by hand with the ss_cold header and netlist that
signoff wrote for the model bench (development runs, not kept).

1. Each op-amp's share K = real/passives, fitted as k0/(1 + a1 s + a2 s^2). The integrator's
   ratio is no low-pass (its loop gain falls and rises about 1/tau3): fit error 18 %, a2 < 0,
   the model diverged (NaN). No figure.
2. Each real stage fitted whole as an all-pole second order. The shaper's loop has a complex
   pair near 6 MHz besides tau2: fit error 35 % (to 5 MHz). Model 72.28 mV against 68.50 mV:
   5.5 % high at ss_cold, peaking time 1.162 against 1.185 us.
3. Third-order fits to 3 MHz, split into the network's pole and the rise; the integrator with
   the passives' output pole divided out first: negative a2, the model diverged again.
4. The integrator fitted whole (third order, 1 % error to 3 MHz) and split into tau3', the
   output pole and a rise; band 10 kHz to 3 MHz for all fits. 0.73 % at ss_cold by hand, then
   0.724 / 0.736 / 0.733 % at tt / ss_cold / ff_hot under signoff (table above).
5. The planted fault (R4 at R3's length) gave a complex output pair at ff_hot, where
   `two_poles` stopped the bench (a crash, no catch, in `signoff run --only faults`). A
   complex pair now stays one second-order section with no separate output pole. The clean
   figures are unchanged.

What the review's P2 asks, taken apart on the tt parameters (model/tb_pulse.sv by hand with
edited copies of the tt model.par): without the three rises the peak is 76.52 mV at
0.917 us (0.78 % high); with also the passives' output pole, 76.65 mV at 0.905 us (0.95 %);
with the passives' tau2 and tau3 as well, 84.84 mV at 0.805 us (11.7 % high). So the loop's
shift of the networks' poles, more than the rises, carries the ballistic deficit; the
passives alone peak at 0.80 us, as `notes/plan_changes.md` says.

## The planted fault

`tests/faults/r4_at_r3_length.patch` draws R4 in spice/integ.sp at R3's length (29.2 um). On
a patched copy (`signoff sim signoff/dogwood.toml model --corner C`), model_gain misses at
every corner: 2.81 (tt), 2.51 (ss_cold), 3.14 (ff_hot) mV/fC against at least 6.2, while the
model still agrees with the faulty transistors (model_agree 0.70 / 0.66 / 0.78 %).
`signoff run signoff/dogwood.toml --only faults -j 2` on commit 984c480's tree: PASS, 1 of 1
items (1189 s, about 39 min of CPU, as the check runs its row at every corner on the clean
and the patched copy).

## Wake-up, power-down and noise in the model

`model/tb_wake.sv` with the tt parameters (by hand): CFRST falls 15.5 us and READY rises
59.5 us after PD falls (the sequencer's RTL; the wake bench on transistors gives 15.5 and
59.5 us). OUT is at the power-down level (30 nV) while PD is high, at 537 mV (no current into
SHIN) while the switch holds CSAOUT at IN, then within 0.6 mV of 554.2 mV 5 us after the switch
opens and at 554.2 mV by 50 us, while CSAOUT climbs from 0.536 to 0.891 V over about 150 us. The 10 fC pulse at 65 us
reads 76.481 mV against 76.479 mV at 285 us (0.002 %), baselines 0.01 mV apart.

Noise (`+noise`, `+seed=N`) is an estimate: a white current at IN sized so that the chain's
output rms equals the .noise total of noise.sp (38.5 fA/rtHz at tt), less M1's stationary
share, plus M1's own 4kT alpha eta g_m1(t) with g_m1 from the EKV law at CSAOUT, so that it
grows with the signal's reset current (continuous-reset theory, section 2.4.2). Its ENC and
the growth with charge have not been measured from model runs yet.

## Open

- The model's INL and gain shift are far under the transistors' (sweep: 0.001 % FS and 0.02 %
  against 0.12 % FS and 0.42 %, `notes/model_sweep.md`): it has no op-amp nonlinearity, no
  swing limits (CSAOUT, SHOUT) and one I_M2/I_M1 for every leakage. It is no stand-in for the
  lin and leak benches.
- The model's noise has not been compared with enc.enc_e from model runs.
- The model reads 0.72 to 0.74 % high at every corner; the cause was not looked for.
