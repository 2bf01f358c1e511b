# Changes to the plan since the first cut

The plan's blocks, ports and pins stand. N = 24 and C_F = 300 fF stand. These are the changes
made to close the noise and ripple margins, and the drawn core. Figures are from
`signoff run signoff/dogwood.toml` on the tree that carries them, with the core extracted and
every other block from its schematic (worst of tt, ss_cold and ff_hot).

## Shaper and integrator
- The gain is split anew between the two stages. The shaper has R_F2 168 kohm and C_F2 5.76 pF
  (tau2 0.97 us, 4.2 mV/fC at SHOUT, up from 3.3). The integrator has R3 30 kohm, R4 127 kohm and
  C3 4.11 pF (A_I 4.25, tau3 0.52 us).
- The integrator gains a passive output pole. R_OUT (10.9 kohm res_high_po) runs from the op-amp's
  output to OUT, and C_OUT (6.0 pF MIM) goes from OUT to AVSS. With the 2 pF load the pole is at
  88 ns. It cuts the band in which the integrator op-amp's white noise sees a flat noise gain.
  OUT now has an output resistance of about 11 kohm, and the integrator's feedback is taken at the
  op-amp's output, ahead of R_OUT.
- The integrator has its own op-amp cell, int_amp. It keeps the shaper op-amp's circuit with a
  14.4 pF Miller cap (8 x 1.8 pF) and a second stage of 35 uA (M6 140/2), later 44 uA (M6
  180/2) for the pull-up at 50 fC at the ss_rc_low crossing (`crossings.md`). Both op-amps now have
  pfet_01v8_lvt input pairs of 480/2 and nfet_01v8_lvt mirrors of 200/3 with 20 um res_high_po_1p41
  degeneration, and a 110/1 second-stage NMOS.
- Peaking time 1.006 us at tt, 0.855 to 1.185 us over the corners. OUT gain 6.85 to 8.40 mV/fC.

## Bias and charge amplifier
- IBCSA's mirror output (MNC 160/4) gets a cascode MKC 120/0.5, whose gate is the IREF pin. A
  120 kohm res_high_po RX between the pin and the mirror's gate line holds the pin 0.12 V above
  that line, so the cascode costs no current. The IREF pin sits at 0.90 to 1.04 V over the
  corners, about 0.18 V higher than before, so the reference source needs that much more
  compliance.
- Mirror degeneration is 1.3 times larger. The PMOS diode that feeds VINREP is twice as wide.
  IBINT and IBTIA each carry about 10 pF of PMOS gate capacitance to AVDD.
- In csa_amp, the output sink MN1 has 0.15 V of degeneration, the fold node sits at about 0.45 V
  (0.41 to 0.48 V), and the VBNC leg runs at 4 uA.
- AVDD current at tt is 474.6 uA (row 500 uA).

## The chip's reference and a quiet bias
Reviewed by reading before it was built (doc/design_review.rst, C1 to C9).
- Every bench feeds IREF from the harness in benches/fixture.sp: a pfet_01v8 W 10 L 10 mirror on
  AVDD's level, its diode fed by an ideal 1 uA sink from a copy of AVDD, its gate line
  decoupled to AVDD by 100 pF. AVDD meters the output device, which is what the macro takes from
  the chip's reference; the diode's 1 uA is the chip's, shared by its pixels.
- The bias block opens the IREF pin in power-down: a transmission gate (nfet and pfet W 2 L 0.5)
  between the pin and REFIN, the node of MN0, RX and MKC's gate; the shunt to AVSS moved to
  REFIN. The pin sits at 0.91 to 1.17 V when active (pulse bench), so the chip's source needs
  0.45 V of compliance at ss_cold; in power-down it rises to AVDD and carries a few pA.
- csa_amp filters the four gate lines that the bias chain drives: FG (MPF, MPL1, MPL2) through
  4 Mohm with 40 pF of pfet gate to AVDD, VBPCF (MPC, MPBC) and VBNCF (MNC, MN2) and VBNF (MN1)
  each through 2 Mohm with 10 pF of gate capacitance. Each filter has a W 4 L 0.15
  transmission-gate bypass closed while CFRST is high: the diode lines at 2.5 to 20 uA charge
  the capacitors in the hold, and the sequencer raises CFRST asynchronously with PD, so the
  power-down clamps reach the filtered lines through the bypass.
- IBCSA falls from 40 to 20 uA (bias MNC 80/4 with two RNC, MKC 60/0.5; csa_amp MPB 80/2 and
  MPBC 160/1, a 12:1 mirror to MPF): the 6:1 mirror had kept the diode's noise out of the fold,
  which FG's filter now does. AVDD current at tt falls from 469.9 to 449.5 uA, 477.6 uA with
  1.05 uA into the pin (iact bench), and ENC moves by under 0.2 e-.
- Rows of the project for it: enc_target (ENC at most 200 e- at every corner), iact_hi (IREF
  5 % high, at most 500 uA at tt), csa_headroom (at least 50 mV), pin_margin (no pin above AVDD
  in power-down), ripple_gain (gain under ripple within 1 %), antenna (0 violations).

## The core
fe_core is drawn (layout/fe_core.tcl) as the plan asks. MIN's 22 fingers have an end dummy on
each side. RSW is one 20-segment snake of 998 um. The wire-load estimates CW* are gone from the
core, whose extraction replaces them. Extracted: IN carries about 84 fF of wiring (40 fF to
AVSS), CSAOUT 626 fF to AVSS (mostly the PMOS array's n-well), 407 fF to SHIN and 310 fF to VGG.
C_F extracts about 4.5 % above its model, since each MIM unit's skirt adds 13 fF between the
plates. Every unit has the same skirt, so C_O/C_F holds at 24 within 0.22 %.

## Levels and budgets that moved
- SHOUT's lowest point at 50 fC is 0.25 V at ff_hot (lin's shout_min_v), under the plan's 0.25 V
  estimate for 1 nA only; the op-amp's floor is 0.15 V.
- OUT's gain is 6.85 to 8.40 mV/fC over the corners, so the ripple row's 500 e- is 0.55 mV at
  OUT at ss_cold, not 0.64 mV.
- With C_F 313 fF extracted, CSAOUT climbs for about 90 to 145 us after the reset switch opens,
  so the wake bench's 300 us run still ends past the settled point.
- The AVDD reserve at tt is 25 uA, not 50.
- The 1 us peaking time is set in part by the charge amplifier's and the shaper's closed-loop
  rise (about 80 to 100 ns each): the passives alone would peak at 0.80 us.

## Results
ENC 204 / 209 / 228 e- at ss_cold / tt / ff_hot. Ripple 268 e- at ss_cold. Gain shift 0.42 %.
INL 0.115 % FS. Phase margins are at least 69 deg (shaper, ff_hot). Wake-up gain error is 0.41 %
and baseline error 0.04 mV. Start-up takes 39 us.

## The sequencer's clock gate
The plan gates the sequencer's clock off once READY is high. Its first cut set the gate's
enable in reset, so in power-down CLK still reached all eleven flops, and their clock
inverters drew about 160 nA from DVDD at ff_hot (99 % of the DVDD current in power-down).
The gate is now also shut in reset:

- gclk = CLK and run (sky130_fd_sc_hd__and2_4, as before).
- run is a flop on the falling edge of gclk (sky130_fd_sc_hd__dfbbn_1) with D = not READY,
  cleared asynchronously by the reset (PD high or RST_N low) and set asynchronously while
  set_n is low.
- set_n = CLK or READY or not (RST_N and not PD) (sky130_fd_sc_hd__or3b_1): after a release,
  run is set in the first CLK-low half, so the first rising CLK edge after the release is the
  first gated edge, and the counts (CFRST falls on edge 16, READY rises on edge 60) are as
  before.
- Once READY is high, run falls on the next falling gclk edge and set_n stays high.

In reset and after READY, CLK reaches only one input of u_cg and one of u_set. run changes
only while CLK is low. A release within a gate delay of a rising CLK edge can leave run late
or metastable and give a short first gclk pulse. Only sync1 then has a D input that differs
from its output, and the synchroniser's second stage absorbs it as it would a late release.
The sequencer is 32 cells. DVDD current in power-down at 70 C falls to 1.4 nA at ff_hot.

## Power-up
Reviewed by reading before it was built (doc/design_review.rst, F1 to F11 on a first plan,
G1 to G9 on this one).
- A new leaf cell, avdd_por (xschem/avdd_por.sch), AVDD's power-on flag. Eight pfet_01v8
  W 0.5 L 20 in series, gates at AVSS, charge FLK from AVDD (40 to 120 nA over the corners)
  into an nfet_01v8 gate (W 10 L 10, about 0.85 pF) to AVSS, so FLK starts at AVSS as AVDD
  ramps. A pfet (W 1 L 0.5, gate and drain on AVDD) discharges FLK into a falling AVDD. A
  six-transistor Schmitt trigger on FLK and an inverter make OKA (AVDD level). On DVDD, a
  keeper (nfet W 0.42 L 8) holds OKA low while AVDD is absent, and an inverter and a buffer
  make OK. Once FLK is at AVDD nothing flows: 11 to 56 pA from AVDD (the cell alone).
- The sequencer gains an input avdd_ok = OK, which resets it like PD and RST_N; the release
  passes the same two-flop synchroniser. CFRST stays high (reset switch and bypasses closed)
  and READY low while AVDD is absent and for the timer after it arrives; the hold and READY
  run from the last of the three releases. With AVDD steady the flag is high throughout, and a
  power-down release is timed as before.
- Supply orders: together (startup), DVDD first (own row startup_avdd_late), AVDD first (a
  record; the level shifters' power-up state holds the analog part in power-down until DVDD
  and the chip's reset come).
- Rules of use in the datasheet: IREF within 1 % before the release (own row
  startup_ref_rest), AVDD from 0 to 1.62 V within 100 us, RST_N low while DVDD ramps, PD or
  RST_N asserted through any AVDD excursion below 1.62 V.
- The filters' kicks were traced (notes/powerup.md): FG's filter is the cause of the INL and
  gain-shift rise at ff_hot, and it is the one the noise needs; no filter changes.

## Peaking-time modes and the test pulse
Reviewed by reading before it was built (doc/design_review.rst, M1 to M11, with B2 and B5).
- Pins TSEL0, TSEL1, TPEN (DVDD level, through three more lvlshift cells) and TP (AVSS to
  AVDD). TSEL = 00 is the 1 us mode of every locked row, 01 the 0.5 us mode, 10 and 11 the
  2 us mode. A static decoder on AVDD (spice/tsel_dec.sp, L 1 for its leakage) makes SH and
  SHB from TSEL0 and TSEL1; TSEL1's level shifter gives LG and LGB.
- Shaper (spice/shaper.sp): R_F2 in two parts, 47 and 121 kohm; in the 0.5 us mode an nfet
  (W 4, L 0.15) on SHIN shorts the 121 kohm part, so tau2 and the leakage term fall to 0.28
  and the SHOUT step stays. In the 2 us mode an nfet at SHOUT's end (MSL, W 8) opens and
  R_F2L adds 81 kohm (R_F2 x 1.48), and C_F2X (2 x 1.44 pF) joins C_F2 through R_SX (30 kohm,
  for the loop's phase margin) and an nfet on SHIN (W 8); an nfet parks C_F2X's free plate on
  SHOUT otherwise. A first 2 us mode scaled C_F2 alone (x 2.5): its gain was 0.40 of the
  1 us mode's and its ENC 261 e- at tt; reviewed again before the change (N1 to N5).
- Integrator (spice/integ.sp): C3 is 1.15 pF fixed plus C3M (2 x 1.49 pF, on an nfet to SUM,
  W 4, closed in the 1 and 2 us modes) and C3X (7 x 1.03 pF, on an nfet to SUM, W 8, closed in
  the 2 us mode); a parked capacitor's free plate is on OA through a transmission gate. R3,
  R4 and A_I stay, so the leakage term at OUT is that of the shaper.
- The elements scale by 0.28 (0.5 us) and by about 2.2 (tau2, with R_SX's pole) and 2.75
  (tau3) (2 us), not by 0.5 and 2: the charge amplifier's rise and the output pole add about
  0.3 us to every mode. Gain at OUT: 0.75 and 0.65 of the 1 us mode's; leakage term at OUT
  0.28 and 1.48 of the 1 us mode's.
- Test pulse: C_INJ on IN in the drawn core, its bottom plate the core's port INJ; the mux
  (spice/tp_mux.sp) puts INJ on TP (a transmission gate, L 0.5) with TPEN high and on AVSS
  (an nfet, L 0.5) with TPEN low.
- Rules of use: TPEN changed only in power-down; TP rises back no faster than 20 us; TP at
  most AVDD + 0.3 V at all times; TSEL may change while active (the baseline settles).
