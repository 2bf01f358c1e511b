# dogwood-drain

Dogwood-drain is a hard-macro charge-sensitive front end for one CdZnTe pixel on SKY130. A
folded-cascode charge amplifier with an NMOS input integrates the electrons on C_F. A long
pfet_01v8 across C_F, held in saturation with its gate at VGG, discharges C_F and carries the
detector leakage continuously. Its 24-unit copy drives the shaper through 24 copies of C_F, so
exactly 24 times the signal charge passes on, the reset's nonlinear tail cancels and the leakage
is supplied with no dead time. A transimpedance shaper, one active integrator and a passive
output pole give a pulse of 1 us peaking time at OUT, or 0.5 us or 2 us set by the pins TSEL[1:0];
a 40 fF test capacitor on IN, switched by TPEN onto the TP line, injects a calibration charge. A bias block with power-down makes every
bias, VINREP and VGG, and a wake-up sequencer on its own supply (DVDD) holds a switch across C_F
after power-down and then raises READY. AVDD's power-on flag holds the sequencer in reset while
AVDD is absent and for a timer after it arrives, so the supplies may come in either order. The core (MIN, C_F, the reset and its copies, the
switch) is drawn in Magic and simulated extracted.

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

The macro's pins, their levels and what they do are in the datasheet's pin table.

## Results

The datasheet, with min, typ and max over the corners, the noise shares and the main curves, is
[doc/datasheet.md](doc/datasheet.md). The figures below are from `signoff run -j 6
signoff/dogwood.toml` on the tree of commit 9df1887 and `signoff run -j 6 signoff/fe_core.toml` on
the tree of commit 44cfc2b, which both ended SIGNOFF PASS. The rows of the specification are
judged in the 1 us mode with TPEN low. Every bench feeds IREF from a PMOS mirror on AVDD's level, as a
chip's reference would (benches/fixture.sp). In the channel's benches the core is its extracted
layout (capacitance only) and every other block its schematic with estimated wire loads. Each
figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, R and C high) and
ff_hot (1.98 V, 70 C, R and C low) unless a corner is named.

| row | limit | result | worst at | bench |
|---|---|---|---|---|
| ENC, 2 pF, 1 nA, core extracted | at most 350 e- | 178 e- (174 at tt, 176 at ff_hot) | ss_cold | enc |
| ENC, stretch | at most 250 e- | 178 e-, met | ss_cold | enc |
| gain shift, I_DET at 0.1, 1 and 10 nA | at most 3 % | 0.61 % | ff_hot | leak |
| gain shift, I_DET at 0.1, 1, 10 and 30 nA, stretch | at most 3 % | 1.14 % | ff_hot | leak |
| INL, 1 to 50 fC at 0.1, 1 and 10 nA | at most 1 % FS | 0.21 % FS | ff_hot | lin |
| INL, 8 mismatch samples | at most 1 % FS | 0.13 % FS | tt | lin |
| ripple, 10 mV at 1 MHz on AVDD | at most 500 e- | 99 e- | ff_hot | ripple |
| wake-up baseline error from 60 us | at most 2 mV | 0.062 mV | tt | wake |
| wake-up gain error at 60 us | at most 1 % | 0.51 % | ff_hot | wake |
| AVDD current in power-down, 70 C | at most 50 nA | 0.80 nA | ff_hot | ipd |
| AVDD current, active | at most 500 uA | 459 uA | tt | iact |
| peaking time, typical | 0.9 to 1.1 us | 1.015 us | tt | pulse |
| peaking time, every corner | 0.6 to 1.4 us | 0.866 to 1.195 us | | pulse |
| phase margin, charge amplifier | at least 55 deg | 106 deg | ff_hot | stab |
| phase margin, charge amplifier with SWF closed | at least 55 deg | 98 deg | ff_hot | stab |
| phase margin, shaper | at least 55 deg | 66 deg | ff_hot | stab |
| phase margin, integrator | at least 55 deg | 114 deg | ff_hot | stab |
| start-up, baseline within 2 mV | at most 100 us | 43 us | ss_cold | startup |
| start-up, DVDD first and AVDD late, from AVDD's ramp end (own row) | at most 100 us | 33 us | ss_cold | startup_avdd_late |
| start-up, reference from rest, PD released once it is within 1 % (own row) | at most 100 us | 19 us | ss_cold | startup_ref_rest |
| ENC with the chip's reference (own row, design target) | at most 200 e- | 178 e- | ss_cold | enc |
| active current, IREF 5 % high (own row) | at most 500 uA | 488 uA | tt | iact |
| CSAOUT headroom under the top of its swing (own row) | at least 50 mV | 129 mV | ss_cold | lin |
| highest pin in power-down, under AVDD (own row) | at least 0 mV | 0 mV (IREF rises to AVDD) | tt | ipd |
| gain under ripple against the quiet run (own row) | at most 1 % | 0.003 % | ss_cold | ripple |
| INL at 10 nA (own row) | at most 1 % FS | 0.10 % FS | ff_hot | lin |
| gain shift, 8 mismatch samples (own row) | at most 3 % | 0.42 % | tt | leak |
| reset switch opens after release (own row) | 15 to 17 us | 15.5 us | | wake |
| core: C_O/C_F and I_M2/I_M1 against 24, extracted | at most 1 % | 0.23 % | ff_hot | ratio |
| core: sigma of I_M2/I_M1, 8 mismatch samples | at most 3 % | 1.82 % | tt | ratio |
| model against transistors, 10 fC peak | at most 3 % | 0.17 % | ff_hot | model |
| model's gain (own row) | 6.2 to 9.2 mV/fC | 6.83 to 8.33 mV/fC | | model |
| sequencer bench failures | 0 | 0 | | seq |
| unknown outputs after reset | 0 | 0 | | seq |
| router and antenna violations | 0 | 0 and 0 | | flow |
| antenna violations of the drawn core, Magic (own row) | 0 | 0 | | antenna |
| setup and hold slack, slow corner, 5 % derate | at least 0 ns | 2.89 and 0.60 ns | | flow |
| setup and hold slack, fast corner, 5 % derate | at least 0 ns | 4.16 and 0.15 ns | | flow |

Rows of the peaking-time modes and the test pulse (own rows, same run; every corner unless
named):

| row | limit | result | worst at | bench |
|---|---|---|---|---|
| peaking time, 0.5 us mode, typical | 0.45 to 0.55 us | 0.500 us | tt | pulse |
| peaking time, 0.5 us mode, every corner | 0.3 to 0.7 us | 0.454 to 0.568 us | | pulse |
| peaking time, 0.5 us over 1 us mode | 0.45 to 0.55 | 0.476 to 0.524 | | pulse |
| peaking time, 2 us mode, typical | 1.8 to 2.2 us | 2.026 us | tt | pulse |
| peaking time, 2 us mode, every corner | 1.2 to 2.8 us | 1.672 to 2.431 us | | pulse |
| peaking time, 2 us over 1 us mode | 1.8 to 2.2 | 1.931 to 2.034 | | pulse |
| gain at OUT, 0.5 / 1 / 2 us mode (record) | | 5.26 to 6.01 / 6.83 to 8.35 / 4.42 to 5.51 mV/fC | | pulse |
| ENC, 0.5 us mode, 2 pF, 1 nA | at most 350 e- | 208 e- (193 at tt) | ff_hot | enc |
| ENC, 2 us mode, 2 pF, 1 nA | at most 350 e- | 236 e- (224 at tt) | ss_cold | enc |
| INL, 0.5 us mode | at most 1 % FS | 0.52 % FS | ff_hot | lin |
| INL, 2 us mode | at most 1 % FS | 0.11 % FS | ff_hot | lin |
| gain shift, I_DET at 0.1, 1 and 10 nA, 0.5 us mode | at most 3 % | 2.50 % | ff_hot | lin |
| gain shift, I_DET at 0.1, 1 and 10 nA, 2 us mode | at most 3 % | 1.09 % | ff_hot | lin |
| phase margins, 0.5 us mode: charge amplifier (SWF open, closed), shaper, integrator | at least 55 deg | 104, 94, 63, 112 deg | ff_hot | stab |
| phase margins, 2 us mode: charge amplifier (SWF open, closed), shaper, integrator | at least 55 deg | 104, 95, 61, 105 deg | ff_hot | stab |
| 1 us mode after TSEL changed and restored: gain, baseline | at most 0.1 %, 0.5 mV | 5e-4 %, 2 uV | | mode_change |
| test charge, 0.25 V step on TP, typical | 9.7 to 10.3 fC | 9.99 fC | tt | tp |
| test charge, 0.25 V step, every corner (the kit's MIM spread) | 8.3 to 11.9 fC | 8.59 to 11.50 fC | | tp |
| test charge, 1.25 V step on TP, typical | 48.5 to 51.5 fC | 49.8 fC | tt | tp |
| test charge, 1.25 V step, every corner | 41.5 to 59.5 fC | 42.7 to 57.5 fC | | tp |
| 1.25 V step with TPEN low, of the enabled pulse | at most 0.2 % | 2e-7 % | ff_hot | tp |
| model against transistors, 0.5 us and 2 us modes | at most 3 % | 0.69 % and 0.20 % | tt | model |

After a change of TSEL while active, OUT is within 2 mV of the new mode's baseline within
15.3 us (10 nA, ss_cold; mode_change). The fault c3x_on_short_line (the 2 us mode's C3X switch
on the 0.5 us line) is caught by the peaking-time ratio at every corner.

The design target, ENC at most 200 e- at every corner with the chip's reference, is met with
the core extracted (174.0 / 178.4 / 176.3 e- at tt / ss_cold / ff_hot). The fold, cascode and
sink gate lines of the charge amplifier are RC filtered and bypassed while CFRST is high; the
steps that got there are in `notes/enc.md`, the changes to the plan in `notes/plan_changes.md`,
the review's cases in `doc/design_review.rst`, and the crossings of the ranges (`make
crossings`, outside CI) in `notes/crossings.md`. One crossing is signed off in CI:
`signoff/crossing.toml` holds ss, 0 C, AVDD 1.62 V with the passives low, where the
integrator slews hardest at 50 fC, with three rows of the lin bench at 10 nA and a 1 ns
step: INL 0.094 % FS nominal, at most 0.093 % FS over four mismatch samples, 0.418 % FS in
the 0.5 us mode (at most 1 % FS each; `signoff run signoff/crossing.toml` on the tree of
commit 9df1887).

Noise shares at ss_cold, from the same run (enc_*_e, e- rms, summed in quadrature to 178 e-):

| detector shot | M1 | R_F2 | R3 | MIN | tia_amp | charge amplifier | int_amp | bias | R4 | switch and RSW | R_OUT | M2 | reference |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 107 | 79 | 72 | 44 | 40 | 37 | 36 | 26 | 24 | 22 | 21 | 18 | 16 | 10 |

signoff/pending is empty: every row of the specification is built and met.
DVDD draws 0.64 to 1.41 nA in power-down at 70 C (ipd, CLK running), as the sequencer's
clock gate is shut in reset (`notes/sequencer.md`).

![OUT for 10 fC at 1 nA, tt, extracted core](doc/pulse_tt.png)

The plot is written by `make pulse` (scripts/plot_pulse.tcl from the pulse bench's table) and
copied here; it shows the extracted core with the other blocks' schematics at tt.

![The core, fe_core: 152 x 158 um](doc/fe_core_layout.png)

The core's picture is written by `make layout-png` (scripts/plot_layout.py, KLayout) from the GDS
that `make layout` draws. The MIM array (C_F at the centre, 24 C_O, a dummy ring with the
test-injection capacitor C_INJ in its place below C_F) is at the top,
RSW at its left, MIN and SWF below it and the PMOS array (M1 at the centre, 24 M2 stacks, a
dummy ring, one n-well on CSAOUT) at the bottom.

## Tools

The project needs `signoff`, the sign-off command on this machine: `signoff run` judges every
row of the specification, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN
means every failure is on the open list. It also needs ngspice, xschem, Magic, Yosys (with read_slang),
tclsh, GNU make, Icarus Verilog (the model and the sequencer's benches), OpenROAD with the
stock OpenROAD-flow-scripts in `$FLOW_HOME` (the sequencer's layout and timing) and the
sky130A kit under `$PDK_ROOT`; gnuplot draws the pulse plot
(`.ci/run` installs gnuplot-nox where it is missing), and KLayout's Python module
(`$PYTHON_EXE`) the layout's picture.

## Commands

```
make pulse     # main job: 10 fC at 1 nA at tt, prints gain and peaking time, writes build/plots/pulse_tt.png
make test      # the measurement tests and a whole signoff run of every configuration in signoff/
```

`make` alone builds the netlists, the synthesised sequencer and the core's layout
(build/layout/fe_core.gds). One bench at one corner: `make bench BENCH=lin CORNER=ss_cold`.
`make crossings` runs the short benches at the crossings of the ranges. Outside CI, `make curves`
draws the datasheet's curves, `make model-sweep` and `make model-noise` run the model's long
records (`notes/model_sweep.md`, `notes/model.md`), `make flow` lays out the sequencer and
`make seq-test` runs its logic benches. `make antenna` runs Magic's antenna check on every drawn
cell (scripts/antenna.tcl, the bench antenna), which signoff does not run on an analog layout.

## Layout of the tree

| path | contents |
|---|---|
| xschem/ | leaf cells: fe_core, csa_amp, opamp (tia_amp), int_amp, bias, lvlshift, avdd_por |
| layout/ | the core's Magic script |
| spice/ | shaper and integ with the mode switches, the mode decoder tsel_dec, the test-pulse mux tp_mux, and the top levels dogwood_afe and dogwood_fe |
| rtl/ | the sequencer in SystemVerilog |
| scripts/ | synthesis (Yosys), the sequencer's SPICE netlist, the crossings' configuration, the plots |
| benches/ | ngspice decks, one per bench, and the detector and driver fixtures |
| meas/ | ENC, INL, pulse, settling and loop-gain measurements in Tcl |
| tests/ | Tcl tests of the measurements and their cases; planted faults in tests/faults/ |
| signoff/ | the channel's, the ss_rc_low crossing's and the core's configurations, the locked limits and the open list |
| notes/, doc/ | design notes, failures, review tables |
