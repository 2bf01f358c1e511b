# dogwood-drain: charge-sensitive front end for one CdZnTe pixel

Dogwood-drain is a hard macro on SKY130 that turns the electrons collected on one CdZnTe pixel
into a shaped voltage pulse of 1 us peaking time, or 0.5 us or 2 us set by two pins, and has a
test-pulse input for calibration. It is DC-coupled to the detector and supplies
the detector's leakage continuously, so there is no reset dead time and the gain barely moves
while the leakage changes by two decades. It has a power-down mode of under a nanoamp on AVDD
and a defined wake-up, sequenced by a small logic block on its own supply.

## How it works

```
 detector 2 pF, I_DET          fe_core (drawn)                          shaper           integ
 IN ---+-----||------+          C_F 300 fF, SWF + RSW 1 Mohm             R_F2 168k        R3 30k, R4 127k || C3 4.1p
       |    C_F      |          M1: pfet W 0.84 L 40, drain IN          || C_F2 5.8p     R_OUT 10.9k, C_OUT 6p
       +--[M1]-------+--CSAOUT--||-- C_O (24 x C_F) -- SHIN ---> [ -A ]--SHOUT--> [ -A ]--R_OUT--+--> OUT
       |    VGG      |          M2: 24 x M1, drain SHIN          tia_amp (opamp)  int_amp      C_OUT
      MIN (nfet lvt)-+ csa_amp (folded cascode)                  +: VINREP        +: VINREP
 IREF, PD, CFRST --> lvlshift, bias (mirrors, VINREP, VGG, power-down) --> every block
 AVDD --> avdd_por (timer, Schmitt trigger; keeper and buffer on DVDD) --> avdd_ok
 CLK, RST_N, PD, avdd_ok --> seq (sky130_fd_sc_hd cells on DVDD) --> CFRST, READY
```

A folded-cascode charge amplifier with an NMOS input device (MIN) integrates the signal on
C_F (300 fF). A long pfet_01v8 (M1, W 0.84 um, L 40 um) across C_F, source on the amplifier
output CSAOUT and gate at VGG, stays in saturation and carries the detector leakage. After a
pulse it discharges C_F along a curve that speeds up with the charge, which is the nonlinear
tail of a saturated-PMOS reset.

The compensation is a copy of that reset scaled by N = 24: 24 units of M1 (M2) and 24 units of
C_F (C_O) from CSAOUT to the shaper's virtual ground SHIN. Because M2 sees the same V_SG and
V_SD as M1, its current is 24 times M1's at every instant, so the shaper receives exactly 24
times the signal charge with the reset's tail cancelled, and 24 times the leakage as a DC
current that the shaper's feedback resistor turns into a baseline.

The transimpedance shaper (R_F2 168 kohm || C_F2 5.76 pF) and one active integrator
(R3 30 kohm, R4 127 kohm || C3 4.11 pF, gain 4.25) give a CR-RC pulse; a passive pole
(R_OUT 10.9 kohm, C_OUT 6 pF) on the integrator's output cuts the op-amp's output noise band.
Both op-amps are two-stage Miller amplifiers with PMOS input pairs whose positive inputs sit at
VINREP, a replica of the input device's V_GS, so IN, SHIN and the integrator's input sit at the
same level.

The bias block makes every bias current from the 1 uA reference at IREF, and VINREP and VGG.
The reference reaches the fold current with a gain of about 240, so in the charge amplifier
the four gate lines that the bias chain drives are filtered: the fold source's FG through
4 Mohm with 40 pF of gate capacitance (a corner near 1 kHz), the cascodes' VBPCF and VBNCF and
the output sink's VBNF each through 2 Mohm with 10 pF. A transmission gate across each
filter's resistor is closed while CFRST is high, so that the diode lines, at 2.5 to 20 uA,
charge the capacitors in the 15.5 us hold; the sequencer raises CFRST with PD at once. With
the bench's reference (a pfet_01v8 mirror on AVDD), the reference's share of ENC is about
9 e-.

In power-down every current source is cut at its gate, the IREF pin is opened (the chip's
reference then rises to AVDD and carries a few pA), CSAOUT is clamped to AVSS, the switch SWF
across C_F closes and the leakage flows from AVSS.

### Power-down and wake-up

The sequencer (rtl/seq.sv, sky130_fd_sc_hd cells on DVDD) resets asynchronously while PD is
high, RST_N is low or AVDD's power-on flag is low (Power-up): CFRST high (SWF closed), READY low. On release it counts CLK cycles
through a two-flop synchroniser:

| event | CLK cycles after release | time at 1 MHz |
|---|---|---|
| CFRST falls, SWF opens | 16 | 15.5 us |
| READY rises | 60 | 59.5 us |

The times are from the wake bench at the three corners (table below), whose first CLK edge
comes 0.5 us after the release. The channel meets its
wake-up rows from 60 us after the release. After READY, and all through power-down, the
sequencer's clock gate is shut, so no logic toggles in the signal band and CLK reaches only
two gate inputs.

### Power-up

AVDD and DVDD are independent supplies and may come in any order. AVDD's power-on flag
(avdd_por: a timer of eight long pfets charging a 0.85 pF gate from AVDD, a Schmitt trigger,
and a keeper and buffer on DVDD) resets the sequencer while AVDD is absent and for its timer
after AVDD arrives, so the 16-cycle hold (reset switch and the bias filters' bypasses closed)
and READY run from the last of PD's release, RST_N's release and the flag's rise. Once the
timer has run the flag draws 11 to 56 pA from AVDD (the cell alone at five corners and
temperatures, `notes/powerup.md`); with AVDD steady it stays high, and a power-down release is
timed as before.

| supply order | what happens | figure | run |
|---|---|---|---|
| AVDD and DVDD together, ramps of 10 us, RST_N released at 20 us | hold from RST_N's release, or from the flag where it comes later (ss_cold: 23.7 us) | OUT within 2 mV of its settled value 37.6 to 43.0 us from the ramps' start (39.0 at most before the flag) | startup |
| DVDD first; RST_N released at 8 us, PD low; AVDD 0 V until 25 us, ramp of 10 us | the flag rises 5.8 to 13.7 us after AVDD's ramp ends, the hold runs again from it | OUT within 2 mV 23.6 to 33.0 us after the ramp's end | startup_avdd_late |
| AVDD first; DVDD 0 V until 40 us, ramp of 10 us; RST_N held low to 60 us | the level shifters start in power-down (their latches' power-up state) until DVDD and the chip's reset come | AVDD current with DVDD absent 10.9 nA; OUT within 2 mV 18.2 us after RST_N's release (tt) | record, `notes/powerup.md` |

Rules of use, for the chip:
- **IREF within 1 % before the release.** The macro cannot know its reference's final value.
  IREF must be within 1 % of its value before the last of PD's release, RST_N's release and
  the flag's rise. On a slow ramp the flag can rise before AVDD's ramp ends (at AVDD 1.58 to
  1.64 V on a 100 us ramp), so the chip holds PD or RST_N until its reference is within 1 %.
  With the bench's reference starting from rest (its 1 uA charging a 100 pF gate line, within
  1 % from 159 to 165 us) and PD released at 170 us, OUT is within 2 mV 17.3 to 19.2 us after the release
  (startup_ref_rest). With the rule broken (PD low from the start) OUT is within 2 mV only
  286.5 us after the supplies' start (record, tt).
- **AVDD from 0 to 1.62 V within 100 us.** The flag's timer follows a slow ramp: on a 100 us
  ramp the flag rises at AVDD 1.58 to 1.64 V, on a 1 ms ramp at 1.09 to 1.29 V, before the
  channel is in its operating range (the cell alone). On a slower ramp the chip holds PD or
  RST_N until AVDD is in range. At tt the channel on a 1 ms ramp (DVDD first) raised READY with AVDD at
  1.62 V and stayed within 0.53 mV of an always-on channel from then on (record,
  `notes/powerup.md`).
- **PD or RST_N through any AVDD excursion below 1.62 V.** The flag sees only a drop to near
  0 V: a dip to 1.0 V for 20 us or to 1.2 V for 200 us leaves it high, one to 0.5 V drops it
  but it rises again at once (the cell alone).
- **RST_N low while DVDD ramps.** The sequencer's flops start arbitrary on DVDD's power-up; the
  chip's reset defines them.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| IN | in | 0.49 to 0.58 V | detector anode; electrons arrive, I_DET 0.1 to 10 nA is drawn out |
| OUT | out | 0.48 to 1.35 V | shaped pulse, positive for electrons, on a baseline that rises with I_DET (`notes/mismatch.md`); driven through 10.9 kohm, the figures hold with a 2 pF load |
| AVDD, AVSS | supply | 1.62 to 1.98 V | analog supply; AVSS is the substrate |
| DVDD, DVSS | supply | 1.62 to 1.98 V | sequencer supply, independent of AVDD; either may come first (Power-up) |
| IREF | in | 0.91 to 1.17 V | 1 uA +-5 % sourced into the pin by the chip's reference on AVDD, which needs 0.45 V of compliance at 1.62 V (pulse bench, `iref_pin_v`); the pin is open in power-down; it must be within 1 % of its value before the release (Power-up) |
| PD | in | DVDD | power-down, high = down, asynchronous, works with no clock |
| CLK | in | DVDD | 1 MHz clock for the sequencer |
| RST_N | in | DVDD | reset, low = reset, asynchronous |
| READY | out | DVDD | rises 60 CLK cycles after the last of PD's release, RST_N's release and AVDD's power-on flag |
| TSEL0, TSEL1 | in | DVDD | peaking time: TSEL = 00 1 us (the mode of every locked row), 01 0.5 us, 10 and 11 2 us; static, may change while active (Modes) |
| TPEN | in | DVDD | test-pulse enable, changed only in power-down: high puts C_INJ's bottom plate on TP, low on AVSS |
| TP | in | AVSS to AVDD | test-pulse line, shared by many pixels; idles at AVDD; a falling step dV injects 40 fF x dV of electrons' sign into IN; rises back no faster than 20 us; never above AVDD + 0.3 V (Modes) |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.62 | 1.8 | 1.98 | V |
| DVDD | 1.62 | 1.8 | 1.98 | V |
| AVDD ramp, 0 to 1.62 V (Power-up) | | | 100 | us |
| temperature | 0 | 27 | 70 | C |
| detector capacitance | | 2 | | pF |
| detector leakage I_DET | 0.1 | 1 | 10 (30) | nA |
| signal charge (electrons) | 1 | | 50 | fC |
| IREF | 0.95 | 1 | 1.05 | uA |
| CLK | | 1 | | MHz |
| load on OUT | | 2 | | pF |
| TP step, falling, through the pulser's 1 kohm | 0 | | 1.25 | V |
| TP fall time | | 10 | | ns |
| TP rise back to AVDD | 20 | | | us |

The corners are tt (1.8 V, 27 C), ss_cold (AVDD 1.62 V, DVDD 1.98 V, 0 C, resistors and
capacitors high) and ff_hot (AVDD 1.98 V, DVDD 1.62 V, 70 C, resistors and capacitors low).

## Electrical characteristics

AVDD and DVDD 1.62 to 1.98 V, 0 to 70 C, C_det 2 pF, I_DET 1 nA, 2 pF on OUT, unless stated.
typ is the tt corner; min and max are the least and greatest of tt, ss_cold and ff_hot. Every
figure is from one `signoff run signoff/dogwood.toml -j 6` on the tree of commit 9df1887,
which ended SIGNOFF PASS, in the 1 us mode with TPEN low (the other modes: Peaking-time modes
and the test pulse). IREF is fed by a pfet_01v8 mirror on AVDD's level (W 10 L 10, its
diode fed by 1 uA, its gate line decoupled by 100 pF), as a chip's reference would feed it, and
AVDD's current includes the mirror's output. In the analog benches the core is its extracted layout (capacitance
only) and every other analog block its schematic with estimated wire loads; the sequencer is
its synthesised netlist of kit cells as transistors. The model's rows are the real-number
model against those transistors, and the slacks are OpenSTA on the routed sequencer. The table
is printed by `tclsh scripts/datasheet_table.tcl` from that run's folders and pasted here.

| parameter | conditions | min | typ | max | unit | bench |
|---|---|---|---|---|---|---|
| ENC | C_det 2 pF, I_DET 1 nA | 174 | 174 | 178 | e- rms | enc |
| Gain at OUT | 10 fC, I_DET 1 nA | 6.83 | 7.57 | 8.35 | mV/fC | pulse |
| Peaking time | 10 fC, I_DET 1 nA | 0.866 | 1.02 | 1.19 | us | pulse |
| OUT baseline | I_DET 1 nA | 507 | 554 | 595 | mV | pulse |
| OUT baseline | I_DET 0.1 nA | 493 | 539 | 578 | mV | leak |
| OUT baseline | I_DET 10 nA | 645 | 708 | 762 | mV | leak |
| Gain shift | I_DET at 0.1, 1 and 10 nA, 10 fC | 0.286 | 0.333 | 0.609 | % | leak |
| Gain shift | I_DET at 0.1, 1, 10 and 30 nA, 10 fC | 0.802 | 0.997 | 1.14 | % | leak |
| Integral nonlinearity | 1 to 50 fC, I_DET 0.1, 1 and 10 nA | 0.0478 | 0.114 | 0.214 | % FS | lin |
| Highest CSAOUT | 50 fC, I_DET 10 nA | 1.14 | 1.21 | 1.25 | V | lin |
| CSAOUT headroom | under the top of its swing, 1 to 50 fC, I_DET at 0.1, 1 and 10 nA | 129 | 355 | 608 | mV | lin |
| Supply ripple at OUT | 10 mV, 1 MHz on AVDD, in electrons | 70.5 | 84.9 | 98.4 | e- | ripple |
| Gain error under ripple | 10 fC, 10 mV, 1 MHz on AVDD | 0.00239 | 0.00239 | 0.00332 | % | ripple |
| Reset switch opens | after power-down release, 1 MHz CLK | 15.5 | 15.5 | 15.5 | us | wake |
| READY rises | after power-down release, 1 MHz CLK | 59.5 | 59.5 | 59.5 | us | wake |
| Gain error after wake-up | 10 fC, 60 us after release | 0.294 | 0.383 | 0.509 | % | wake |
| Baseline error after wake-up | from 60 us after release | 0.0518 | 0.0619 | 0.0619 | mV | wake |
| Fold gate line FG after wake-up | 15.5 us after release, against always on | -0.078 | -0.0558 | -0.025 | mV | wake |
| Fold gate line FG after wake-up | 60 us after release, against always on | -0.0729 | -0.0729 | -0.0421 | mV | wake |
| Sink gate line VBNF after wake-up | 60 us after release, against always on | 0.178 | 0.233 | 0.233 | mV | wake |
| Start-up | supply ramps to OUT within 2 mV | 37.6 | 38.3 | 43.0 | us | startup |
| AVDD's power-on flag rises | after a 10 us AVDD ramp's end, DVDD first | 5.76 | 8.38 | 13.7 | us | startup_avdd_late |
| Start-up, AVDD late | AVDD ramp's end to OUT within 2 mV | 23.6 | 26.2 | 33.0 | us | startup_avdd_late |
| Reference at PD's release | from rest, against its end value | 0.366 | 0.47 | 0.579 | % | startup_ref_rest |
| Start-up, reference from rest | PD's release to OUT within 2 mV | 17.3 | 17.8 | 19.2 | us | startup_ref_rest |
| AVDD current, active | I_DET 1 nA, reference output included |  | 459 |  | uA | iact |
| AVDD current, active | IREF 5 % high |  | 488 |  | uA | iact |
| IREF from the bench's reference | PMOS mirror, 1 uA into its diode |  | 0.988 |  | uA | iact |
| AVDD current, power-down | 70 C, I_DET 1 nA | 0.265 | 0.427 | 0.801 | nA | ipd |
| DVDD current, power-down | 70 C, CLK running | 0.641 | 0.641 | 1.41 | nA | ipd |
| IREF current, power-down | 70 C, pin open | 0.00329 | 0.00443 | 0.00621 | nA | ipd |
| Highest pin under AVDD | IREF, IN, OUT in power-down, 70 C | 0 | 0 | 0.001 | mV | ipd |
| Phase margin, charge amplifier | SWF open | 106 | 116 | 130 | deg | stab |
| Phase margin, charge amplifier | SWF closed | 97.9 | 112 | 124 | deg | stab |
| Phase margin, shaper |  | 65.8 | 72.0 | 76.6 | deg | stab |
| Phase margin, integrator | 2 pF load | 114 | 121 | 126 | deg | stab |
| Model against transistors | peak for 10 fC, I_DET 1 nA | 0.0255 | 0.159 | 0.175 | % | model |
| Model's gain at OUT | 10 fC, I_DET 1 nA | 6.83 | 7.56 | 8.33 | mV/fC | model |
| Sequencer setup slack | slow Liberty corner, 10 ns, 5 % derate |  | 2.88 |  | ns | flow |
| Sequencer hold slack | slow Liberty corner, 5 % derate |  | 0.601 |  | ns | flow |
| Sequencer setup slack | fast Liberty corner, 10 ns, 5 % derate |  | 4.16 |  | ns | flow |
| Sequencer hold slack | fast Liberty corner, 5 % derate |  | 0.147 |  | ns | flow |

In power-down the highest pin is IREF: opened, it is pulled to AVDD by the chip's reference,
whose output then carries 3 to 6 pA; no pin rises above AVDD. The CSAOUT headroom is the
least room, over the lin bench's 24 pulses, between CSAOUT and V(FX) less the fold cascode
MPC's saturation voltage. INL at ff_hot and 1 nA is 0.21 % FS. The fold gate line's filter
holds the kick of each pulse for some 160 us: on the tree before the integrator's second
stage was widened, INL at ff_hot was 0.19 % FS, and 0.12 % FS with that filter bypassed in a
scratch copy, with the gain shift at 0.46 % (`notes/powerup.md`). That filter keeps the bias chain's noise out of the fold current,
so it stays.

The noise is a small-signal estimate from `.noise`: ngspice's devices are silent in a transient,
and the reset's non-stationary noise that grows with the signal charge is not in it (the model
below estimates it). The wake-up rows are judged from 60 us after power-down release against
an always-on channel of the same run. The AVDD and DVDD currents in power-down are taken with
CLK running at 1 MHz. On the routed sequencer netlist the DVDD current in power-down is
2.14 nA at ff_hot, 0.87 nA at tt and 1.17 nA at ss_cold, 70 C (a scratch copy of the ipd bench,
`notes/sequencer.md`).

PD and RST_N must be held for at least 2 ns. A release that falls within about 0.2 ps of
0.48 ns before a rising CLK edge (tt) can leave the clock gate metastable, so that the counts
come one cycle early (once in about 5 million releases with a 1 MHz clock); the wake-up rows,
judged from 60 us after the release, are unaffected.

![OUT for 10 fC at 1 nA at the three corners](curve_pulse.png)

![Gain and residual from the best line against charge, tt](curve_gain_inl.png)

![Gain for 10 fC against leakage, relative to 1 nA](curve_gain_shift.png)

The gain rises by about 1 % from 10 to 30 nA, where the leakage's baseline at CSAOUT and SHOUT
is largest (stretch row: 1.09 % at ff_hot).

![Wake-up at tt](curve_wake.png)

The curves are written by `make curves` (scripts/curves.tcl) from `signoff sim` runs on the
circuits and benches of commit 2bdd911, whose channel the table's commit keeps (it adds AVDD's
power-on flag, which is high throughout those benches); build/curves/curves.md lists
each run and its figures.

## Noise

ENC at 1 us peaking, from `.noise` at OUT with the core extracted, in e- rms, by device group
(the same run as the table; the groups sum in quadrature to the ENC):

| share | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector shot noise, 2qI | 97.3 | 107 | 87.9 |
| reset device M1 | 73.6 | 78.6 | 69.9 |
| R_F2 | 71.5 | 71.7 | 73.0 |
| input device MIN | 45.8 | 39.5 | 55.4 |
| R3 | 43.8 | 44.3 | 44.1 |
| shaper's op-amp | 41.1 | 37.3 | 47.7 |
| charge amplifier (csa_amp), its bias filters included | 40.0 | 36.0 | 49.5 |
| integrator's op-amp | 28.5 | 26.4 | 32.3 |
| bias | 25.6 | 23.7 | 29.6 |
| R4 | 21.3 | 21.5 | 21.4 |
| SWF and RSW | 20.4 | 21.3 | 19.5 |
| R_OUT | 18.2 | 18.5 | 18.3 |
| compensation M2 | 15.3 | 16.2 | 14.6 |
| the bench's reference (PMOS mirror) | 9.17 | 9.68 | 9.31 |
| the mode switches and the test-pulse mux | 2.38 | 3.52 | 2.09 |

The detector's shot noise and the reset are the largest shares; the bias filters hold the
reference's and the bias chain's share under 30 e-. M1 carries the leakage, so its share grows
with I_DET as the detector's does.

M1 carries exactly I_DET, yet the kit's pfet noise model gives it 0.79 of the detector's share
in amplitude, where the continuous-reset theory (De Geronimo and O'Connor, "A CMOS detector
leakage current self-adaptable continuous reset system", section 2.4.1, Eq. 8) expects about
0.96 for a device in saturation in weak inversion. With M1's and M2's shares scaled so
that M1 carries 0.96 of the detector's, ENC would be (an estimate, `tclsh
scripts/datasheet_table.tcl build/signoff/dogwood shot`, meas::enc_full_shot, from the same
run):

| ENC (e- rms) | tt | ss_cold | ff_hot |
|---|---|---|---|
| from .noise | 174 | 178 | 176 |
| M1 and M2 at full shot noise (estimate) | 184 | 191 | 183 |

![ENC against detector capacitance](curve_enc_cdet.png)

![ENC against detector leakage](curve_enc_idet.png)

| I_DET (nA) | 0.1 | 0.3 | 1 | 3 | 10 | 30 |
|---|---|---|---|---|---|---|
| ENC at tt (e- rms) | 129 | 140 | 174 | 245 | 397 | 635 |

The ENC row holds at 1 nA. At 10 nA the shot noise of the leakage, carried once by the
detector and once by M1, sets the ENC near 400 e- (397 at tt, 427 at ss_cold). ENC rises to
201 / 199 / 215 e- at 5 pF (tt / ss_cold / ff_hot).

## Peaking-time modes and the test pulse

TSEL[1:0] sets the peaking time: 00 the 1 us mode of every figure above, 01 0.5 us, 10 and 11
2 us. The shaper's and the integrator's time constants scale together; the integrator's gain
R4/R3 stays. The charge amplifier's rise and the output pole add about 0.3 us to every mode, so
the elements scale by 0.28 for 0.5 us and by about 2.2 (tau2) and 2.75 (tau3) for 2 us.

| | 0.5 us | 1 us | 2 us |
|---|---|---|---|
| TSEL[1:0] | 01 | 00 | 10, 11 |
| R_F2 | 47 kohm | 168 kohm | 249 kohm |
| C_F2 | 5.76 pF | 5.76 pF | 8.64 pF (2.88 pF of it through 30 kohm) |
| C3 | 1.15 pF | 4.13 pF | 11.3 pF |
| gain at OUT, of the 1 us mode's | 0.75 | 1 | 0.65 |
| leakage term at OUT, ss_cold | 5.3 mV/nA | 18.6 mV/nA | 27.5 mV/nA |
| OUT's top, 50 fC at 10 nA, ss_cold | 0.89 V | 1.11 V | 1.07 V |

Each switch is an nfet_01v8 on a virtual ground (SHIN or the integrator's input, at VINREP),
so its on-resistance does not follow the signal (0.10 to 0.73 kohm over the corners, the
mode_sw bench); a capacitor out of use has its free plate parked on its other plate, and no
node floats in any mode. The leakage term sets each mode's range at full scale: at ss_cold
50 fC on a 10 nA baseline tops at 0.89, 1.11 and 1.07 V (table; the lin bench's highest OUT),
under the end of OUT's swing near 1.35 V. Extrapolated by the leakage term (a hand estimate,
not run), 50 fC reaches that end near 23 nA in the 1 us mode and near 20 nA in the 2 us mode;
the 30 nA stretch row is the 1 us mode's and holds for 10 fC.

From the same run as the electrical characteristics (commit 9df1887, SIGNOFF PASS; the rows
tpeak_05, tpeak_2, their every-corner and ratio rows, enc_05, enc_2, inl_05, inl_2, shift_05,
shift_2 and the phase margins of every loop in each mode, stab_05_* and stab_2_*, all met),
printed by `tclsh scripts/datasheet_table.tcl build/signoff/dogwood modes`:

| parameter | conditions | mode | min | typ | max | unit |
|---|---|---|---|---|---|---|
| Peaking time | 10 fC, I_DET 1 nA | 0.5 us | 0.454 | 0.5 | 0.568 | us |
| Peaking time | 10 fC, I_DET 1 nA | 1 us | 0.866 | 1.02 | 1.19 | us |
| Peaking time | 10 fC, I_DET 1 nA | 2 us | 1.67 | 2.03 | 2.43 | us |
| Gain at OUT | 10 fC, I_DET 1 nA | 0.5 us | 5.26 | 5.67 | 6.01 | mV/fC |
| Gain at OUT | 10 fC, I_DET 1 nA | 1 us | 6.83 | 7.57 | 8.35 | mV/fC |
| Gain at OUT | 10 fC, I_DET 1 nA | 2 us | 4.42 | 4.94 | 5.51 | mV/fC |
| Peaking time ratio | against the 1 us mode, same corner | 0.5 us | 0.476 | 0.492 | 0.524 |  |
| Peaking time ratio | against the 1 us mode, same corner | 1 us | 1.00 | 1.00 | 1.00 |  |
| Peaking time ratio | against the 1 us mode, same corner | 2 us | 1.93 | 2.00 | 2.03 |  |
| ENC | C_det 2 pF, I_DET 1 nA | 0.5 us | 188 | 193 | 208 | e- rms |
| ENC | C_det 2 pF, I_DET 1 nA | 1 us | 174 | 174 | 178 | e- rms |
| ENC | C_det 2 pF, I_DET 1 nA | 2 us | 218 | 224 | 236 | e- rms |
| Integral nonlinearity | 1 to 50 fC, I_DET 0.1, 1 and 10 nA | 0.5 us | 0.268 | 0.328 | 0.523 | % FS |
| Integral nonlinearity | 1 to 50 fC, I_DET 0.1, 1 and 10 nA | 1 us | 0.0478 | 0.114 | 0.214 | % FS |
| Integral nonlinearity | 1 to 50 fC, I_DET 0.1, 1 and 10 nA | 2 us | 0.0572 | 0.107 | 0.111 | % FS |
| Gain shift | I_DET at 0.1, 1 and 10 nA, 10 fC | 0.5 us | 1.14 | 1.59 | 2.50 | % |
| Gain shift | I_DET at 0.1, 1 and 10 nA, 10 fC | 1 us | 0.286 | 0.333 | 0.609 | % |
| Gain shift | I_DET at 0.1, 1 and 10 nA, 10 fC | 2 us | 0.549 | 0.739 | 1.09 | % |
| Phase margin, shaper |  | 0.5 us | 62.7 | 69.1 | 74.0 | deg |
| Phase margin, shaper |  | 1 us | 65.8 | 72.0 | 76.6 | deg |
| Phase margin, shaper |  | 2 us | 61.3 | 68.1 | 73.2 | deg |
| Phase margin, integrator | 2 pF load | 0.5 us | 112 | 121 | 130 | deg |
| Phase margin, integrator | 2 pF load | 1 us | 114 | 121 | 126 | deg |
| Phase margin, integrator | 2 pF load | 2 us | 105 | 114 | 121 | deg |

The charge amplifier's loop is not touched by the modes: its phase margin is 104 to 130 deg
in every mode (94 to 124 deg with SWF closed).

TSEL may change while the channel is active. After each change (1 us to 0.5 us, to 2 us, back
to 1 us, the mode_change bench) OUT is within 2 mV of the new mode's baseline 5.7 to 9.4 us
later at 1 nA and 10.3 to 15.3 us later at 10 nA (ff_hot to ss_cold); back in the 1 us mode
a 10 fC pulse has the gain of the first within 5e-4 % and the baseline within 2 uV (rows
mode_restore_gain, at most 0.1 %, and mode_restore_baseline, at most 0.5 mV). The decoder has
no break-before-make; the switches' overlap is inside those figures.

![OUT for 10 fC at 1 nA in each mode, tt](curve_pulse_modes.png)

![ENC against detector capacitance in each mode](curve_enc_cdet_modes.png)

![ENC against detector leakage in each mode](curve_enc_idet_modes.png)

| ENC at tt (e- rms), 2 pF | 0.1 nA | 0.3 nA | 1 nA | 3 nA | 10 nA | 30 nA |
|---|---|---|---|---|---|---|
| 0.5 us | 177 | 180 | 192 | 223 | 300 | 433 |
| 1 us | 129 | 140 | 174 | 245 | 397 | 635 |
| 2 us | 146 | 166 | 224 | 340 | 579 | 947 |

The 0.5 us mode is the quietest above about 2 nA. In the 2 us mode the integrator's and output
pole's noise, with the gain at 0.65 of the 1 us mode's, keeps ENC above the 1 us mode's even at
0.1 nA (146 against 129 e-); a first 2 us mode with its gain at 0.40 gave 261 e- at 1 nA
(`notes/modes.md`).

![Ballistic deficit against collection time in each mode, tt](curve_ballistic_modes.png)

| ballistic deficit at tt (%) | 10 ns | 30 ns | 100 ns | 300 ns | 1 us |
|---|---|---|---|---|---|
| 0.5 us | 0 | 0.13 | 0.60 | 3.9 | 29.1 |
| 1 us | 0 | 0.10 | 0.25 | 0.78 | 6.1 |
| 2 us | 0 | 0.09 | 0.20 | 0.33 | 1.4 |

A rectangular current pulse of 10 fC over the collection time, at 1 nA, against the 10 ns
pulse's gain. The curves and their tables are from `make curves` (scripts/curves.tcl, part
modes) on the circuits of commit 048bcbf; build/curves/curves.md lists each run.

### Test pulse

C_INJ (37 fF of MIM in the drawn core and 2.8 fF of its edges to IN, 40 fF) sits on IN; TPEN
puts its bottom plate on TP through a transmission gate, or on AVSS through an nfet. A falling
step of dV on TP injects 40 fF x dV of electrons' sign. In the tp bench TP is driven as a
chip's global pulser drives it: from AVDD, through 1 kohm, with a 10 ns falling edge; each of
its three runs starts from its own operating point with TPEN static.

| test pulse, 1 us mode | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| charge for a 0.25 V step, through the detector's gain (fC) | 9.99 | 11.50 | 8.59 | tp_charge_10: 9.7 to 10.3 at tt, 8.3 to 11.9 at every corner |
| charge for a 1.25 V step (fC) | 49.8 | 57.5 | 42.7 | tp_charge_50: 48.5 to 51.5 at tt, 41.5 to 59.5 at every corner |
| OUT per volt of TP (mV/V) | 302 | 314 | 286 | |
| 1.25 V step with TPEN low, of the enabled pulse (%) | 5e-8 | 3e-8 | 2e-7 | tp_off: at most 0.2 |

The charge follows C_INJ's absolute value, that is the kit's MIM corner (-14.7 % and +16.3 %
for a 4.3 um unit at cap low and cap high); the limits at every corner are that spread and 2 %
for the transfer into IN. OUT per volt of TP goes as C_INJ/C_F2, in which the MIM corner
cancels: it moves 5 % over the corners, by the resistors and the shape. TP reaches IN with TPEN
low only through the mux's open gate into INJ, which its nfet holds at AVSS; TP's route to the
core is not drawn yet, so the row stands on the core's extraction and the mux's schematic. In
the other modes OUT per volt of TP at tt is 226 mV/V (0.5 us) and 197 mV/V (2 us), the charge
9.99 and 9.99 fC for 0.25 V (`signoff sim signoff/dogwood.toml tp --at tsel=0.5,1,2`, three
corners, commit 44cfc2b). C_INJ adds 0.3 e- to ENC at tt.

Rules of use:
- **TPEN changes only in power-down.** Toggled while active, the mux moves INJ by AVDD: about
  72 fC into IN.
- **TP rises back no faster than 20 us.** The return injects the same charge of holes; a fast
  return drives OUT below its floor and cuts the reset device off.
- **TP never above AVDD + 0.3 V**, with AVDD down too: the mux's pfet has TP on a p+ diffusion in
  AVDD's well (the pulser on the pixels' AVDD). Not run.
- **With TPEN high TP is a signal input:** its noise and ripple reach IN through C_INJ (10 mV at
  1 MHz on TP would be about 1400 e- at OUT, a hand estimate). The ripple row holds with TPEN
  low, as the ripple bench runs.

## Real-number model

`model/dogwood_fe.sv` is a timed real-number SystemVerilog model of the macro with its pins, for
the chip's own simulations. It carries the reset's discharge of C_F as a Riccati equation
(De Geronimo and O'Connor, "A CMOS detector leakage current self-adaptable continuous reset
system", section 2.2), the 24-fold compensation with its measured M2 copy,
the closed-loop rise of each amplifier, the shaper's and integrator's poles and the output
pole, OUT's baseline against I_DET, the wake-up with the switch held by the sequencer's own
RTL, an AVDD ripple coefficient and seeded noise sized from the `.noise` density. Its
parameters come from block runs at the same corner (the command bench `model`,
scripts/model.tcl). Against the transistors at the same corner it reads the 10 fC peak 0.03
to 0.17 % off (row model_agree, at most 3 %; table above). It carries TSEL, TPEN and TP; each
mode's shaper and integrator come from block runs in that mode, and it reads the 10 fC peak
0.69 % off in the 0.5 us mode and 0.20 % off in the 2 us mode at tt (rows model_agree_05 and
model_agree_2, at most 3 %; 0.37 to 0.69 % and 0.11 to 0.20 % over the corners, same run).

From the model at tt (`make model-noise`, `make model-sweep` on the circuits of commit 2bdd911;
`notes/model.md` and `notes/model_sweep.md` give the runs): ENC 183 e- at 1 nA against 174 e-
from `.noise`, 116 against 129 e- at 0.1 nA and 385 against 398 e- at 10 nA; ENC at 50 fC is
1.25 times ENC at 1 fC, the reset's non-stationary share ("continuous reset system", section
2.4.2). The model's gain shift at 0.1, 1 and 10 nA is 0.28 % (transistors 0.33 %), but its INL
is 3 to 16 times lower than the transistors', because the large-signal swing of CSAOUT during
a pulse is not in it: the model is no substitute for the lin bench.

## Layout

![The core, fe_core: 152 x 158 um](fe_core_layout.png)

The core (MIN, C_F, the reset and its 24 copies, SWF with its tie-down diode, RSW and the
test-injection capacitor C_INJ) is drawn by layout/fe_core.tcl in
Magic with the kit's device generators: a 7 x 7 MIM array with C_F at its centre, 24 C_O and a
dummy ring; a 7 x 7 PMOS array with M1 at its centre, 24 M2 stacks, a dummy ring and one n-well
on CSAOUT; MIN with end dummies. C_INJ (4.16 x 4.16 um of MIM, 37 fF at tt) takes the ring's
place below C_F's column, under IN's met5 track, with C_F's skirts; its bottom plate INJ leaves
on met2 to the right edge under the ring's AVSS plates. The extraction adds 2.8 fF from IN to
INJ, so the injection is 40 fF, and 0.37 fF from INJ to CSAOUT and 0.14 fF to SHIN. It is 152 x 158
um, DRC-clean, LVS-matched and free of
antenna violations in Magic's check (the row antenna), with C_O/C_F and I_M2/I_M1 within
0.23 % of 24 extracted and a one-sigma I_M2/I_M1 spread of 1.82 % over 8 mismatch samples
(`signoff run -j 6 signoff/fe_core.toml` on the tree of commit 44cfc2b, SIGNOFF PASS; 1.87 % at
commit ab215b4, 1.44 % with a 4.32 um C_INJ and 1.13 % before D1: each device added to or
changed in the extracted netlist shifts the fixed-seed draws of the devices after it). The picture is written by `make layout-png`
(scripts/plot_layout.py). The other analog blocks are schematics.

![The routed sequencer](seq_layout.png)

The sequencer (32 cells) is placed and routed by the kit's stock OpenROAD flow (`make flow`,
flow/run.tcl) in a 50 x 50 um block, with no router or antenna violation; the picture is
written by `make flow-png`.

## References

1. G. De Geronimo and P. O'Connor, "A CMOS detector leakage current self-adaptable continuous
   reset system: Theoretical analysis", Nuclear Instruments and Methods in Physics Research A
   421 (1999) 322-333.
2. V. Barzdenas and R. Navickas, "Leakage Current Compensation for the 0.13 um CMOS Charge
   Sensitive Preamplifier", Electronics and Electrical Engineering 5(77) (2007) 33-36.
