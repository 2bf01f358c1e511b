# The real-number model and its agreement with the transistors

`model/dogwood_fe.sv` is a timed real-number model of the macro (1 ns fixed step, Icarus
`iverilog -g2012`). Its parameters come from the command bench `model`
(`scripts/model.tcl`), which at each corner simulates the blocks with the extracted core and
the other blocks' schematics (`benches/model/*.sp`), fits them, writes `model.par` in its run
folder, runs the model on 10 fC at 1 nA (`model/tb_pulse.sv`) and the whole channel's
`benches/pulse.sp` on transistors, and prints `peak_err_pct` (row model_agree, at most 3 %) and
`gain_mv_fc` (row model_gain). These are the 1 us mode's; the same bench then fits the 0.5 and
2 us modes and prints their agreement and gain (section "Peaking-time modes and the test
pulse"). Without a parameter file the model takes the tt run's parameters, typed in as
defaults.

## Block runs and what each gives

| deck | drive and load | gives |
|---|---|---|
| levels.sp | whole channel, no signal | operating point at 0.1, 1, 10, 30 nA (IN, CSAOUT, SHIN, SHOUT, OUT, VGG, FOLD), AVDD to OUT at 1 MHz (AC), OUT in power-down |
| core.sp | fe_core, pins held at the 1 nA levels | M1's and M2's current against CSAOUT (EKV fit; M2's copy dI_M2/dI_M1 and what M2 carries beyond it), C_F and C_O (AC at 1 MHz) at the 1 nA level and from -0.2 to +0.3 V about it, SWF + RSW with CFRST at AVDD |
| csa.sp | detector 2 pF and I_DET into IN; shaper and integrator as load, a 0 V source reads SHIN's current | charge gain N k0 and the closed-loop rise 1/(1 + a1 s + a2 s^2), fitted 10 kHz to 3 MHz; the same response at 0.1, 10 and 30 nA (the share against CSAOUT's level); at tsel 0.5 and 2, the 1 nA level alone |
| shaper.sp | N I_DET + AC into C_O and, through a 0 V source VSHIN, into SHIN; integrator and 2 pF as load; shaper_fb around an ideal amplifier beside it | R_F2 and tau2 of the passives; the real stage, v(shout)/i(VSHIN), fitted as -R/((1 + tau s)(1 + a1 s + a2 s^2)); the same at 0.1, 10 and 30 nA; at tsel 0.5 and 2, the 1 nA level alone |
| integ.sp | driven by the shaper as in the channel, 2 pF at OUT; integ_fb around an ideal amplifier beside it | A_I, tau3 and R_OUT (C_OUT + 2 pF) of the passives; the real stage fitted as A/((1 + tau3' s)(1 + tau_out s)(1 + tau_r s)); the same at 0.1, 10 and 30 nA; a DC sweep of the current into SHIN, 0 to 2 uA: the shaper's and the integrator's static laws; at tsel 0.5 and 2, the 1 nA AC level alone |
| noise.sp | whole channel, .noise as in benches/enc.sp, at 0.1, 1 and 10 nA | output rms and |v(out)/i(IN)|^2 at 1 nA, the white current at IN that the model's noise is sized from; the .noise ENC at 0.1, 1 and 10 nA (trans_enc_e_*) on the 1 nA pulse's gain |
| ../pulse.sp | whole channel | the transistors' peak for 10 fC at 1 nA, at tsel 1, 0.5 and 2 |

What the model takes from them beyond the linear chain (commit e8d1df5):

- M2's copy: dI_M2/dI_M1 = 23.9999 where M1 carries 1 nA (tt), and 12.8 pA that M2 carries
  beyond it at every level (its drains' leakage): the ratio I_M2/I_M1 is 24.128 at 0.1 nA,
  24.013 at 1 nA, 24.001 at 10 nA, but a change of M1's current is copied 24.000 times. The
  model used the ratio at 1 nA (24.013) before. The reset's own tail (De Geronimo and
  O'Connor, "A CMOS detector leakage current self-adaptable continuous reset system", section
  2.2) against the compensation is then (n_i - n_c csa_k0)/(n_c csa_k0) = (24.000 -
  24.026)/24.026 = -0.11 % of the charge, spread over C_F/g_m1.
- C_O/C_F against CSAOUT's level: 23.963 to 23.968 from -0.2 to +0.3 V about the 1 nA level
  (core.sp, tt). The imaginary parts of both fall by 13 % at +0.3 V (M1's and M2's
  non-quasi-static transcapacitance, -g_m tau), but M2 copies M1's, so the ratio stays: not
  a cause of nonlinearity; the model keeps one n_c.
- The charge amplifier's share against CSAOUT's level (kv_v0..3, kv_k0..3): the csa deck's
  response at 0.1, 1, 10 and 30 nA, divided by the reset doublet that the model makes itself,
  (n_i g + n_c C_F s)/(g + C_F s/csa_k0) with g = g_m1 at the model's level for that
  leakage, chained with the shaper's and the integrator's 1 nA responses; the peak of the
  impulse response (numerical inverse transform, `model::impulse_peak`) relative to 1 nA's is
  the share at that level. The model interpolates it with the cubic through the four levels
  and applies it to C_F at each step, so that it sets both the gain against the leakage and,
  as CSAOUT swings with the charge, the nonlinearity.
- The shaper's and the integrator's gain at the leakage's operating point (st_i0..3,
  st_k0..3): their responses at 0.1, 10 and 30 nA chained after the 1 nA charge amplifier,
  as above; interpolated in ln I_DET on the model's slow mean of IN, applied to the current
  into SHIN beyond its steady part.
- The static laws (integ.sp's DC sweep): the shaper's incremental transimpedance varies by
  0.026 % over SHOUT 0.30 to 0.54 V, the integrator's incremental gain by 0.016 % over OUT 0.5
  to 1.4 V (tt; 0.061 and 0.043 % at ss_cold, 0.031 and 0.015 % at ff_hot). Both are ten
  times under the transistors' INL, so the model has no static law for them.

## Figures of the three corners

From `signoff sim signoff/dogwood.toml model --corner C --out build/sim_model_C` on commit
e8d1df5's tree (model bench; core extracted, other blocks from schematics). The tt run is the
one `make model-noise` made (the same tree).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors: peak (mV) / peaking time (us) | 75.93 / 1.006 | 68.51 / 1.185 | 83.98 / 0.855 |
| model: peak (mV) / peaking time (us) | 75.96 / 1.008 | 68.60 / 1.187 | 83.95 / 0.855 |
| peak_err_pct (row model_agree, at most 3) | 0.049 | 0.140 | 0.035 |
| gain_mv_fc (row model_gain, 6.2 to 9.2) | 7.596 | 6.860 | 8.395 |
| C_F (fF), C_O/C_F | 313.2, 23.968 | 352.7, 23.972 | 276.2, 23.964 |
| M2: dI_M2/dI_M1, I_M2/I_M1 at 1 nA, offset (pA) | 23.9999, 24.013, 12.8 | 24.0001, 24.014, 13.9 | 23.9997, 24.013, 13.1 |
| charge amplifier: rise a1 (ns) | 45.6 | 41.5 | 57.4 |
| shaper: tau2 passives / fitted (us), rise (ns) | 0.966 / 0.964, 11.5 | 1.179 / 1.177, 12.0 | 0.771 / 0.770, 11.4 |
| integrator: tau3 passives / fitted (us) | 0.524 / 0.681 | 0.640 / 0.804 | 0.417 / 0.571 |
| output pole passives / fitted (ns), rise (ns) | 88.2 / 97.5, 30.2 | 104.7 / 121.0, 24.9 | 72.7 / 66.9, 44.7 |
| worst fit error, 10 kHz to 3 MHz (%): csa, shaper, integ | 2.4, 0.5, 0.6 | 1.8, 0.5, 1.0 | 3.3, 0.7, 2.2 |
| charge amplifier's share at 0.1 / 10 / 30 nA against 1 nA (%) | +0.22 / +0.05 / +0.71 | +0.16 / +0.23 / +0.74 | +0.32 / -0.20 / +0.73 |
| shaper and integrator at 0.1 / 10 / 30 nA against 1 nA (%) | -0.002 / +0.021 / +0.065 | -0.002 / +0.016 / +0.047 | -0.004 / +0.039 / +0.116 |
| OUT baseline at 0.1 to 30 nA, chain against channel, worst (mV) | 0.20 | 0.69 | 0.44 |
| .noise ENC at 0.1 / 1 / 10 nA, transistors (e-) | 174.0 / 209.0 / 414.7 | 160.1 / 203.9 / 439.8 | 201.8 / 227.8 / 398.8 |

The fitted integrator pole tau3' lies 0.15 us above R4 C3: the integrator op-amp's finite
gain-bandwidth adds about (1 + A_I)/w_u. The fitted output pole differs from R_OUT (C_OUT +
2 pF) by the op-amp's output resistance in series with R_OUT. The model's baseline at 1 nA
equals the channel's by construction (out0 is taken there); the other leakages are a check.
The bench took 32 s at ff_hot (`time`, one ngspice at a time).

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
   0.724 / 0.736 / 0.733 % at tt / ss_cold / ff_hot under signoff (commit 2cc5405; see 6).
5. The planted fault (R4 at R3's length) gave a complex output pair at ff_hot, where
   `two_poles` stopped the bench (a crash, no catch, in `signoff run --only faults`). A
   complex pair now stays one second-order section with no separate output pole. The clean
   figures are unchanged.

6. The 0.72 to 0.74 % at every corner. Checked on the tt run of 2cc5405's tree by hand: the
   product of the three block responses (csa.sp's i(VSHIN), shaper.sp's v(shout), integ.sp's
   v(out)/v(shout)) stood 0.5 % above the channel's |v(out)/i(IN)| (noise.sp) at 100 kHz,
   1.1 % at 460 kHz and 1.7 % at 920 kHz, while at 10 kHz they agreed. The fits were not the
   cause. The shaper's deck referred v(shout) to its source's 1 A, of which a part flows into
   C_O, but the charge amplifier's deck already reads the current that enters the shaper, so
   that share was counted twice. With a 0 V source reading the current into the shaper
   (v(shout)/i(VSHIN)), the product follows the channel within 0.1 % from 10 kHz to 2 MHz,
   and the model bench reads 0.072 / 0.143 / 0.021 % at tt / ss_cold / ff_hot (commit
   96d9a84, signoff sim, model bench). A modelling error, fixed; the shaper's fitted rise
   fell from 23.6 to 11.5 ns at tt and its fit error from 1.1 to 0.5 %.
7. M2's copy, the charge amplifier's share against the level and the stages' gain at the
   leakage, as listed above (commit e8d1df5). The share first went between the four levels
   as straight lines: at 1 nA, where the lines meet, the gain then rose with the charge
   (+0.01 % from 1 to 50 fC, INL 0.002 % FS; model sweep by hand, build/dev_sweep), against
   the transistors' fall of 0.29 %. The cubic through the four levels has its least between
   the 1 and 10 nA levels and gives a fall of 0.05 % (INL 0.004 % FS); it is kept, but which
   way the gain bends at 1 nA depends on how the share goes between the four levels, which
   the block runs do not pin down. model_agree moved from 0.072 to 0.049 % at tt.

What the review's P2 asks, taken apart on the tt parameters of commit 2cc5405's model
(model/tb_pulse.sv by hand with
edited copies of the tt model.par): without the three rises the peak is 76.52 mV at
0.917 us (0.78 % high); with also the passives' output pole, 76.65 mV at 0.905 us (0.95 %);
with the passives' tau2 and tau3 as well, 84.84 mV at 0.805 us (11.7 % high). So the loop's
shift of the networks' poles, more than the rises, carries the ballistic deficit; the
passives alone peak at 0.80 us, as `notes/plan_changes.md` says.

## The planted fault

`tests/faults/r4_at_r3_length.patch` draws R4 in spice/integ.sp at R3's length (29.2 um). On
a patched copy (`signoff sim signoff/dogwood.toml model --corner C`, commit 2cc5405's model),
model_gain missed at every corner: 2.81 (tt), 2.51 (ss_cold), 3.14 (ff_hot) mV/fC against at least 6.2, while the
model still agrees with the faulty transistors (model_agree 0.70 / 0.66 / 0.78 %).
On commit e8d1df5's tree, patched in a copy under build/ (`signoff sim signoff/dogwood.toml
model --corner tt`): model_gain misses, 2.78 mV/fC, model_agree 0.24 %.
`signoff run signoff/dogwood.toml --only faults -j 2` on commit 984c480's tree: PASS, 1 of 1
items (1189 s, about 39 min of CPU, as the check runs its row at every corner on the clean
and the patched copy).

## Wake-up, power-down and noise in the model

`model/tb_wake.sv` with the tt parameters of commit 2cc5405's model (by hand): CFRST falls 15.5 us and READY rises
59.5 us after PD falls (the sequencer's RTL; the wake bench on transistors gives 15.5 and
59.5 us). OUT is at the power-down level (30 nV) while PD is high, at 537 mV (no current into
SHIN) while the switch holds CSAOUT at IN, then within 0.6 mV of 554.2 mV 5 us after the switch
opens and at 554.2 mV by 50 us, while CSAOUT climbs from 0.536 to 0.891 V over about 150 us. The 10 fC pulse at 65 us
reads 76.481 mV against 76.479 mV at 285 us (0.002 %), baselines 0.01 mV apart.
With commit e8d1df5's model and the tt run's model.par (by hand, build/wake_check): 76.220 mV
at 65 us against 75.966 mV at 285 us (0.34 % apart). At 65 us CSAOUT is still at 0.678 V,
under the lowest level at which the share was measured (0.76 V, 0.1 nA), and the model
carries the cubic's end slope on; how the transistors' gain goes while CSAOUT climbs has not
been compared.

Noise (`+noise`, `+seed=N`) is an estimate: a white current at IN sized so that the chain's
output rms equals the .noise total of noise.sp at 1 nA (38.5 fA/rtHz at tt), made of three
parts: the detector's shot noise 2 q I_DET on the model's slow mean of IN (over 1 ms, so that a
10 fC pulse raises it by 10 pA at most), M1's own 4kT alpha eta g_m1(t) with g_m1 from the EKV
law at CSAOUT, so that it grows with the signal's reset current ("continuous reset system",
section 2.4.2), and the rest (amplifiers, M2, R_F2; 29.9 fA/rtHz at tt), which stays fixed.
Before commit 2b7087d the detector's share was in the fixed rest, so that it did not grow with
the leakage.

## The model's noise with the filtered bias (commit 2bdd911's circuits)

`make model-noise` on the circuits and benches of commit 2bdd911 (the bias filters, IBCSA at
20 uA, IREF from the benches' PMOS mirror), the same commands and seeds as the run below
(11.5 min with the model sweep before it, two runs at once):

| I_DET (nA) | charge (fC) | ENC, model (e-) | ENC of the noisy peak, model (e-) | .noise ENC, transistors (e-) | model / .noise |
|---|---|---|---|---|---|
| 1 | 0 | 182.7 | - | 173.7 | 1.052 |
| 0.1 | 0 | 115.5 | - | 129.3 | 0.894 |
| 10 | 0 | 385.4 | - | 397.9 | 0.969 |
| 1 | 1 | 173.7 | 173.7 | - | - |
| 1 | 10 | 175.2 | 175.2 | - | - |
| 1 | 50 | 216.7 | 216.8 | - | - |

ENC under 50 fC is 1.248 times ENC under 1 fC at 1 nA; each ENC from 300 samples carries a
standard error of about 4.1 %. The model lies within 11 % of the transistors' .noise ENC (at
0.1 nA, 2.6 standard errors low). The section below is the record of commit e8d1df5's circuits.

## The model's noise, measured from its own runs

`make model-noise` on commit e8d1df5's tree: the model bench at tt, then
`tclsh scripts/model_noise.tcl build/sim_model_tt/spec/model/tt/model.par
build/sim_model_tt/spec/model/tt/command.log build/model_noise 300`, which runs
`model/tb_noise.sv` with +noise: 300 pulses a case, each on a channel settled afresh with 8 us
of noise alone before it, a fixed seed a case (1 to 6), two runs at once (7.4 min). ENC is the
spread (standard deviation) of OUT at the noiseless pulse's peaking time over the gain of the
noiseless 10 fC pulse at that leakage; with no pulse (q = 0) it is the baseline's spread at
the same time. The figures are the model's estimates; the .noise ENC are the transistors'
(noise.sp in the same model bench run, extracted core at tt, on the 1 nA pulse's gain; the enc
bench gives 174, 209 and 414 e-).

| I_DET (nA) | charge (fC) | ENC, model (e-) | ENC of the noisy peak, model (e-) | .noise ENC, transistors (e-) | model / .noise |
|---|---|---|---|---|---|
| 1 | 0 | 217.2 | - | 209.0 | 1.039 |
| 0.1 | 0 | 160.0 | - | 174.0 | 0.919 |
| 10 | 0 | 399.8 | - | 414.7 | 0.964 |
| 1 | 1 | 207.1 | 207.0 | - | - |
| 1 | 10 | 208.5 | 208.4 | - | - |
| 1 | 50 | 248.0 | 248.1 | - | - |

Each ENC from 300 samples carries a standard error of about 4.1 %. The model's ENC lies
within 10 % of the transistors' .noise ENC at 0.1, 1 and 10 nA (the largest gap -8 % at 0.1 nA,
two standard errors), so the sizing was kept as one white current; the noise's shape (series,
parallel and 1/f parts apart) was not split, and the model's spectrum at OUT is the chain's
|H|^2 times a white density, not the channel's. The first run (commit 2b7087d's model, before
the share against the level) gave 217.2 / 159.9 / 400.0 e- and the same 1.198 growth.

Under pulses at 1 nA the ENC is 207 e- at 1 fC and 10 fC and 248 e- at 50 fC, 1.20 times
the 1 fC figure: the non-stationary share of M1's white noise ("continuous reset system", section
2.4.2), as 50 fC lifts CSAOUT by 160 mV and M1's current about 26 times at the start of the
reset. In quadrature it adds 137 e- at 50 fC to M1's stationary share of about 88 e- (16.3 of
38.5 fA/rtHz). The transistors' .noise is small-signal and cannot give this growth; no
transient-noise run of the transistors stands against it.

## Peaking-time modes and the test pulse

The model's inputs TSEL (00 1 us, 01 0.5 us, 1x 2 us), TPEN and TP (real, V) follow the
macro's pins. Each mode has its own charge-amplifier share and rise, shaper and integrator;
the rest (M1's and M2's law, C_F and C_O, the switch, the share against CSAOUT's level, the
stages' gain at the leakage, out0, ripple and noise) is the 1 us mode's in every mode. In a
parameter file the 1 us set has the bare names, the 0.5 and 2 us sets the suffixes `_05` and
`_2`. Where each comes from, at the corner:

| parameter | meaning | from |
|---|---|---|
| csa_k0, csa_a1, csa_a2 | charge amplifier's share of N C_O/C_F and its rise, k0/(1 + a1 s + a2 s^2) | csa.sp at tsel 1 (as before), 0.5 and 2: the shaper's input impedance, which takes the current from C_O, follows its network, so the charge amplifier's response into SHIN moves with the mode |
| sh_r, sh_tau, sh_a1, sh_a2 | R_F2, tau2 and the rise, -R/((1 + tau2 s)(1 + a1 s + a2 s^2)) | shaper.sp at tsel 1, 0.5 and 2, all-pole cubic 10 kHz to 3 MHz (`model::fit_shaper`) |
| sh_tz, sh_tx (2 us; 0 in the others) | the branch R_SX C_F2X: a zero and a pole, -R (1 + tz s)/((1 + tau2 s)(1 + tx s) R(s)) | shaper.sp at tsel 2, one zero and four poles (`model::fit_rational`, Sanathanan-Koerner, 8 passes), split slowest pole first (`model::split_quartic`) |
| int_a, int_tau, int_tauo, int_a1, int_a2 | A_I, tau3, the output pole and the rise | integ.sp at tsel 1, 0.5 and 2, all-pole cubic 10 kHz to 3 MHz (`model::fit_integ`) |
| c_inj | C_INJ from IN to the test pulse's bottom plate | 40 fF as drawn: the core's extracted netlist does not carry it yet |

The defaults typed into the model are the tt run's below, every mode's (the 1 us set
included, which had been that of commit e8d1df5's tree).

The model reads the mode at each step while the channel is active (an unknown TSEL or TPEN
then stops it); a change of TSEL loads the mode's coefficients and the states carry on. The
test pulse: with TPEN high a change dTP over a step draws C_INJ (-dTP)/h out of IN, so a fall
of TP injects C_INJ |dTP| of the detector's sign; with TPEN low TP does nothing. The model
bench of the transistors has no test pulse yet (C_INJ is not in the netlist), so the model's
test pulse is checked only against its own detector pulse (tests tp-1 to tp-4 in
`tests/test_model.tcl`: 0.25 V on 40 fF gives the 10 fC pulse within 0.5 %).

### Figures of the three corners, per mode

From `signoff sim signoff/dogwood.toml model --corner C --out /tmp/mm_C` on commit f7ef5e0's
tree (its comments aside; model bench; core extracted, the other blocks from
their schematics, the mode lines of the block decks from `mode_levels`, the channel's from its
own decoder). The 1 us figures are those of the tree before (peak_err_pct at ss_cold moves in
its sixth digit).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 us: transistors, peak (mV) / peaking time (us) | 56.88 / 0.504 | 52.60 / 0.570 | 60.37 / 0.455 |
| 0.5 us: model, peak (mV) / peaking time (us) | 56.45 / 0.504 | 52.24 / 0.574 | 60.12 / 0.455 |
| peak_err_05_pct | 0.755 | 0.682 | 0.417 |
| gain_05_mv_fc | 5.645 | 5.224 | 6.012 |
| 2 us: transistors, peak (mV) / peaking time (us) | 30.49 / 2.011 | 27.30 / 2.409 | 34.07 / 1.661 |
| 2 us: model, peak (mV) / peaking time (us) | 30.51 / 2.006 | 27.35 / 2.405 | 34.07 / 1.653 |
| peak_err_2_pct | 0.051 | 0.196 | 0.008 |
| gain_2_mv_fc | 3.051 | 2.735 | 3.407 |
| 1 us: peak_err_pct, gain_mv_fc | 0.186, 7.563 | 0.045, 6.830 | 0.215, 8.342 |
| charge gain N C_O/C_F k0 at 1 / 0.5 / 2 us | 23.986 / 24.011 / 23.961 | 24.010 / 24.060 / 24.014 | 23.925 / 23.921 / 23.876 |
| charge amplifier's rise a1 (ns) at 1 / 0.5 / 2 us | 49.4 / 46.3 / 45.6 | 45.1 / 42.9 / 42.0 | 61.6 / 57.3 / 56.9 |
| shaper 0.5 us: R_F2 passives / fitted (kohm), tau2 passives / fitted (us) | 47.44 / 47.37, 0.273 / 0.273 | 51.98 / 51.91, 0.336 / 0.335 | 42.78 / 42.67, 0.218 / 0.217 |
| shaper 2 us: tau2 passives / fitted (us) | 2.577 / 2.578 | 3.148 / 3.149 | 2.057 / 2.058 |
| shaper 2 us: branch zero, pole, passives / fitted (ns) | 260.7, 97.7 / 263.1, 98.3 | 320.2, 119.9 / 322.5, 120.3 | 207.8, 77.9 / 210.6, 79.5 |
| integrator 0.5 us: tau3 passives / fitted (us), output pole fitted (ns) | 0.146 / 0.303, 109.1 | 0.179 / 0.352, 125.9 | 0.117 / 0.262, 90.1 |
| integrator 2 us: tau3 passives / fitted (us), output pole fitted (ns) | 1.446 / 1.609, 75.7 | 1.777 / 1.938, 106.4 | 1.152 / 1.313, complex pair with the rise |
| worst fit error 0.5 us (%): csa, shaper, integ | 2.3, 0.5, 1.9 | 2.7, 0.5, 1.9 | 1.2, 0.5, 1.2 |
| worst fit error 2 us (%): csa, shaper, integ | 3.0, 0.6, 7.5 | 3.7, 0.6, 6.3 | 1.4, 0.7, 9.3 |

The 0.5 us mode reads 0.4 to 0.8 % low where 1 and 2 us read under 0.22 %. The charge
amplifier's fit carries it: chaining the three block responses as measured and taking the
peak for an impulse (`model::impulse_peak`), the csa deck's response replaced by its fit
lowers the 0.5 us peak by 0.57 / 0.59 / 0.29 % at tt / ss_cold / ff_hot (by 0.08 % at 1 us;
by hand on the runs above). With the shaper in the 0.5 or 2 us mode the charge amplifier's
response into SHIN has a pole-zero pair near the shaper's tau2 that the all-pole second
order does not hold (fit error 2.3 % against 0.5 % at 1 us); one zero and three poles
follow it within 0.7 % and leave the chain's peak within 0.05 % (tt, by hand), but the model
keeps one form of the charge amplifier in every mode. The 2 us integrator's worst fit error
(6 to 9 %) lies at 3 MHz, where the 2 us pulse holds little: the chain of the three fits
gives the measured blocks' impulse peak within 0.35 % at every corner.

The bench took 85 s at tt, 202 s at ss_cold and 77 s at ff_hot (`/usr/bin/time`, the three
corners one after another, another project's simulations sharing the machine), against 74,
165 and 64 s for commit 9d4c7b1's tree, before the modes, in the same conditions: 11 to 37 s more a corner
(16 to 22 %), for three block decks at the 1 nA level alone (`leaks=0`, about 5 s a mode) and
two channel pulse decks with their model runs (about 8 s a mode, longer at ss_cold). The slow
part at ss_cold, before and after, is integ.sp's DC sweep (about 2 minutes).

## Open

- Gain against I_DET and INL against charge (`notes/model_sweep.md`): the model gives 0.22 %
  spread from 0.1 to 10 nA against the transistors' 0.27 %, and INL 0.019 / 0.003 / 0.027 %
  FS at 0.1 / 1 / 10 nA against 0.033 / 0.036 / 0.070 %. At 1 nA the fall of the gain with
  charge (the transistors' -0.29 % from 1 to 50 fC) is not held (-0.05 %), and at 10 nA the
  gain and its rise with charge are 2.6 to 2.8 times under. The share against the level is
  small-signal at four steady levels; what the charge amplifier and the reset do while CSAOUT
  swings in the 10 ns pulse is not in the model.
- The share against the level and the stages' gain at the leakage are measured at tt, ss_cold
  and ff_hot by the model bench, but the sweep runs at tt only.
- Under the 0.1 nA level (CSAOUT below 0.76 V, as after wake-up) and above the 30 nA level
  the share is extrapolated; no block run covers it.
- The modes: the share against CSAOUT's level, the stages' gain at the leakage, the baseline
  law and the noise are the 1 us mode's in every mode; the 0.5 and 2 us modes are checked on
  the 10 fC pulse at 1 nA only (no sweep of charge or leakage). What the transistors do while
  TSEL changes (parked capacitors switched in) has not been compared with the model, which
  carries its states over.
- The test pulse: C_INJ is 40 fF as drawn until the core's extracted netlist carries it; no
  transistor run of the test pulse stands against the model's. A change of TPEN while the
  channel is active (the bottom plate moving between AVSS and TP) is not modelled; the pin is
  changed only in power-down.
- The noise: one white current at IN with its detector and M1 parts; no 1/f part and no
  series-noise shape, so the model's noise spectrum at OUT is not the channel's, only its total
  at the peaking time (within 10 % from 0.1 to 10 nA at tt). Not measured at ss_cold and ff_hot.
