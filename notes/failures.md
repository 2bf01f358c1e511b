# Design failures

Each entry is a failure met in simulation, its cause and the fix.

## Op-amp (tia_amp and int_amp)

- **Integrator slewed at 50 fC, ff_hot.** With a 15 uA second stage the integrator's
  output could not follow the 50 fC pulse: its peak came out 9.6 % high at 0.41 us.
  Cause: too little current to charge C3, the 2 pF load and the compensation cap.
  Fix: 20 uA in the second stage.
- **Systematic offset of -5 mV at ff_hot.** A wide second-stage device without
  degeneration pulled the mirror node away from the mirror's own level, and the input
  pair sat near triode. Fix: longer input pair, lower mirror voltage and the
  second-stage device sized to the mirror's current density.
- **Mirror 1/f noise dominated the op-amp's input noise.** Fix: 3 kohm of
  res_high_po source degeneration under the NMOS mirror.
- **Plain pfet_01v8 input pair ran out of headroom.** With VINREP at 0.55 V and AVDD at
  1.62 V (ss_cold) a V_SG near 1.0 V left the tail source no room. Fix: a
  pfet_01v8_lvt pair; its sources sit on the tail node, so no lvt device touches AVDD.
- **INL 1.05 % FS at 50 fC at the ss_rc_low crossing** (ss, 0 C, AVDD 1.62 V, low passives;
  10 nA, mismatch sample 2; 1.49 % in the 0.5 us mode). The integrator's class-A output
  stage sourced only M6's 34 uA while OA rose through the Miller cap, C3 and C_OUT; M5 cut
  off and SUM left virtual ground by 250 mV. The locked corners pair low passives only with
  the fast process, and `make crossings` had not been rerun after the filtered bias and the
  modes. Fix: M6 at 18 units (44 uA), 0.094 % FS there; the case is a row in
  signoff/crossing.toml (`notes/crossings.md`).

## Reset and charge amplifier

- **50 fC at 10 nA would clip CSAOUT at ss_cold with the planned reset unit.** With
  W 0.84 um, L 80 um and C_F 200 fF, CSAOUT needs 1.17 + 0.25 = 1.42 V against a top
  of swing of about 1.32 V. Cause: the unit's V_SG at 10 nA and the signal swing
  Q/C_F both too large. Fix: L 40 um and C_F 300 fF, 1.28 V (see
  `reset_operating_point.md`).

## Level shifter

- **A PMOS-only latch could float with both nodes high when DVDD was off**, drawing
  13 to 35 uA from AVDD. Fix: a full CMOS latch with a defined power-up side, so that
  with DVDD off Y settles high (power-down asserted, reset switch closed).
- **Short-channel AVDD devices leaked 32 nA per shifter at ff_hot.** Fix: L 0.5 um or
  longer on every AVDD-side device.

## Sequencer

- **A latch clock gate kept toggling after READY.** Its clock inverters still saw the
  1 MHz clock and drew 186 nA from DVDD. Fix: the gate's enable is a negative-edge
  flop in front of one AND2 cell, so after READY the clock reaches a single gate input.
- **The counter miscounted in ngspice.** With the bench clock's 1 ns edges as plain
  PULSE corners, ngspice stepped 0.5 ns at a time through the edge while the kit
  cells' latches switched, and its solution jumped a latch: count_0 rose ahead of the
  gated clock and the count skipped a value. The result moved with the method and the
  maximum step (READY at 57.5, 64.5, 65.5 us or never), and a 1 ns maximum step did not
  cure it. Fix: the bench clock gives each edge in four PWL steps, which are time-step
  breakpoints; the count is then right with trap and gear and with 50 ns steps between
  edges (CFRST opens 15.5 us and READY rises 59.5 us after the release).
- **The clock ran through the flops in power-down.** The gate's enable flop was set by the
  reset, so all eleven flops saw the 1 MHz clock: 160.6 nA of DVDD current at ff_hot, of
  which 1.3 nA is leakage. Fix: the enable is cleared by the reset and set asynchronously
  in the first CLK-low half after the release (a dfbbn and an or3b), 1.4 nA at ff_hot
  (`sequencer.md`).
- **Yosys' read_slang refused the enable flop** ("multiple asynchronous loads
  unsupported"), a flop with both an asynchronous set and reset. Fix: the dfbbn is a kit
  instance under `SYNTHESIS`, beside the clock gate, with the behavioural flop otherwise.

## Charge amplifier

- **A standard-threshold input device left M1 out of saturation at ff_hot.** The
  nfet_01v8 finger at 10 uA needs V_GS = 0.60 V at ff_hot (0.64 V at tt), so V(IN) left
  too little V_SD across M1 at 0.1 nA. Fix: MIN is nfet_01v8_lvt (V(IN) 0.49, 0.54 and
  0.58 V at ff_hot, tt and ss_cold), and the VINREP replica in the bias cell is the same
  lvt finger at the same density.
- **AVDD ripple reached MIN's drain through the fold node**, 2.8 mV at CSAOUT (about
  5,100 e-). Fix: an NMOS cascode on MIN's drain, so FOLD sits at about 0.35 V and the
  fold node's ripple no longer modulates MIN.
- **CSAOUT kicked the cascode bias nodes**, and the phase margin fell to 69 deg (54 deg
  with the reset switch closed). Fix: MIM caps on both cascode bias lines to their rails
  and RSW raised from 500 kohm to 1 Mohm.
- **The fold mirror gave 22.8:1 instead of 24:1** because its diode and output sat at
  different V_SD. Fix: a cascode on the diode side.

## Noise

- **ENC 354 e- at ff_hot against 350.** The fold source copied the bias current's noise
  with a 24:1 mirror from a 10 uA IBCSA, and IBCSA itself was a 10:1 copy of IREF, so the
  noise of the IREF diode and of the fold mirror's diode reached the input branch magnified
  240 and 24 times. Fix: IBCSA 40 uA with a 6:1 fold mirror, 314 e- at ff_hot (`enc.md`).
  The cost is 33 uA of AVDD current (461 uA at tt) and supply ripple at ss_cold, up from
  366 to 474 e- against 500.

## Quiet bias (filtered gate lines)

- **Filtering the fold gate line alone made the charge amplifier noisier.** With only FG
  filtered (4 Mohm, 40 pF), ENC at ff_hot went from 249.5 to 218.9 e-, but csa_amp's share
  rose to 140 e-: the cascoded diode MPBC of the IBCSA leg shares VBPC with the fold
  cascode MPC, and their noise had cancelled in part through the unfiltered FG. Fix: the
  cascode lines VBPC and VBNC and the output sink's VBN filtered too (192.4 e- with three
  lines, 175.8 e- with all four; `signoff sim signoff/dogwood.toml enc --corner ff_hot` on
  experiment netlists).
- **The output sink's filtered line VBNF was 103 mV off at the end of the hold at ss_cold.**
  Its bypass (a W 1 L 0.5 transmission gate) sits at 0.88 V on a 1.62 V supply, where
  neither half has overdrive, so the 10 pF line had not followed VBN when CFRST fell, and
  then settled only through 2 Mohm: 12.2 mV off 60 us after the release (the wake rows still
  met: gain error 0.19 %, baseline 0.40 mV). Fix: every bypass W 4 L 0.15; `signoff sim
  signoff/dogwood.toml wake` then prints VBNF 0.51 mV off at the hold and 0.05 mV at 60 us
  at ss_cold, every filtered line within 2.1 mV at the hold and 0.3 mV at 60 us at every
  corner.
- **The charge amplifier's loop was refused as "not negative feedback".** The filters put a
  pole-zero pair at 1 to 3 kHz, where the loop gain is 1e3 to 1e4, and the loop read
  -90.6 deg at the sweep's first point, 100 Hz (its DC gain is 4.8e6 and its dominant pole
  0.5 Hz). Fix: the stab sweep starts at 10 mHz, where the loop reads -0.7 deg; pm_csa is
  117 deg at tt (`signoff sim signoff/dogwood.toml stab --corner tt`).

## Core layout

- **Via4 could not land on a MIM top plate.** Magic refuses a via stacked on the
  MIM contact. Fix: a met4 skirt around each top plate, over the bottom plate's
  edges, with the via4s on the skirt; every unit has the same skirt.
- **Met3 pads broke the minimum area and the AVSS drop stopped short.** The
  0.46 um via-stack pads were under met3's minimum area, and the AVSS met3 drop
  ended above its via2. Fix: 0.5 um pads and a longer drop.
- **C_O/C_F extracted 0.75 %, then 0.53 % off 24.** IN crossed the CSAOUT drop and
  ran bare over the n-well, it crossed CSAOUT metal between rows where the C_O
  tracks were shielded, and CSAOUT metal surrounded C_F fully but the edge C_O
  units only in part. Fix: IN and CSAOUT leave the arrays on opposite sides, a
  met4 shield on AVSS under IN, the bottom plates joined by a met2 grid under the
  plates, and two met5 tracks over every unit; 0.19 % at tt
  (`signoff run signoff/fe_core.toml`).
- **The first circuit fault broke LVS.** One role lookup served both arrays, so
  the fault that turns a C_O position into a dummy also turned a PMOS stack into
  one. Fix: the MIM loop has its own flag.
- **Magic's `plot pnm` paints no layers without a display.** The layout picture is
  drawn by KLayout (`scripts/plot_layout.py`).
- **SWF's gate broke the met2 antenna rule.** Magic's `antennacheck` (signoff runs no
  antenna rules on an analog layout) gave an effective ratio of 670.757 against met2's
  limit of 400 at SWF's gate (`tests/cases/antenna_violation.log`). Cause: CFRST reaches
  the minimum-size switch (0.42 x 0.15 um, 0.063 um2 of gate) over 58 um of met2 from the
  cell's edge, with no diffusion on the net. Fix: a tie-down diode D1
  (sky130_fd_pr__diode_pw2nd_05v5, 0.45 x 0.45 um, anode on the substrate, AVSS) under
  CFRST's met2 beside SWF, in the schematic and the layout. With it the check passes the
  net up to about 1 mm of met2. The row antenna (`scripts/antenna.tcl`) gives 0 violations in
  `signoff run -j 2 signoff/dogwood.toml` on the tree of commit ab215b4 (SIGNOFF PASS), and
  its fault `antenna_no_diode` gives 1; `signoff run -j 2 signoff/fe_core.toml` on the same
  tree passed DRC, LVS and extraction with D1 (SIGNOFF PASS).

## Noise and ripple margins

- **An RC filter on the fold source's gate raised ENC** to 301 to 325 e- at tt. The series
  resistor's own noise is larger than that of the 2 kohm diode node it was meant to clean, and
  within a 2 us time constant it cannot win. Fix: no filter on MPF's gate.
- **An RC filter on the IBCSA mirror's gate gained at most 2 e-.** The IREF line already has
  a 2 us pole; at 200 kohm the filter left IBCSA 7 mV off 10 us after the release. Fix: dropped.
- **Keeping the reference diode on in power-down kicked the mirror line at release.** Cutting
  the mirror outputs at their drains, sources or cascodes moved the line by -33 to +51 mV as
  they left triode, and IBCSA was 3.5 % off 16 us after the release. Fix: the power-down shunt
  on the IREF pin stays.
- **Caps on VBNC, VBN or VBPC raised ENC and ripple.** These lines cancel part of the fold
  gate line's noise and ripple. Fix: none added.
- **1.6x mirror degeneration gave 1370 uV of ripple at CSAOUT, ss_cold.** MNF went into triode
  and MNC's drain-gate capacitance grew to 0.32 pF. Fix: 1.3x, a wider PMOS diode for VINREP
  and the IBCSA cascode.
- **The IREF line carried 307 uV of ripple at ss_cold**, through the drain-gate capacitance of
  MNF near triode and of MNC. Fix: headroom for MNF and the cascode MKC, its gate on the IREF
  pin through RX.
- **The first sink degeneration cut MN1 to 19.4 uA.** The res_high_po's head resistance (about
  913 ohm plus 931 ohm/um) broke the 8:1 ratio. Fix: lengths from R(L).
- **Exact 40:1 resistor ratios raised the AVDD current to 475 uA.** Fix: the effective 37.7
  ratio kept.
- **An lvt diode in place of RN set the fold node at 0.75 to 0.88 V** and gave 1.4 mV of ripple.
  Fix: dropped.
- **A wider IBCSA cascode (180 to 240 um) doubled the ripple.** Fix: 120/0.5.
- **A hand rerun of a signoff deck gave ENC 297 e- instead of 294.** The run's start-up file
  sets ngbehavior=hsa. Fix: SPICE_USERINIT_DIR points at the run's spice/ folder.
- **Doubling the Miller cap did not narrow the integrator's noise band.** The noise above
  5 MHz came from the output stage's impedance, not from the dominant pole. Fix: a passive
  R_OUT C_OUT pole after the integrator's op-amp, with the feedback taken ahead of R_OUT.
- **A wide lvt pair with its body on the tail fell out of saturation at ff_hot.** V_SG of
  0.33 V left 0.13 V across it and the gain collapsed. Fix: an nfet_01v8_lvt mirror with 5 kohm
  of degeneration and a wide M5, so both drains of the pair sit near 0.5 to 0.6 V.
- **The pair's body on AVDD gave 2,400 e- of ripple at ss_cold**, through the n-well's junction
  into n1. Fix: the body stays on the tail.
- **The gain left its 6.8 to 8.5 mV/fC band once the op-amps were good.** The MIM and poly
  tolerances alone spread the gain by 1.27 between ss_cold and ff_hot; the old design fitted
  only because its op-amp was weak at ff_hot. Fix: a deliberately slow integrator loop (14.4 pF
  Miller cap), which loses more gain where tau is short; the shaper's op-amp stays fast.
- **INL of 3.9 to 4.4 % with an 18 pF Miller cap and a 20 uA second stage** (tt and ss_cold).
  OUT slewed at 50 fC, since the second stage also carries the Miller and C3 currents. Fix:
  35 uA and 14.4 pF.

## Sequencer flow (constraints)

- **The clock gate's enable was untimed.** OpenSTA infers no gating check on a plain
  AND2, so `u_cg/B` was an unconstrained pin and neither the flow nor its timing saw
  the enable (notes/flow.md, run 1). Fix: a data check on the gate's pins in
  `flow/seq.sdc`.
- **The data check failed by 7.15 ns at the slow corner.** Its default edges are
  zero-cycle: setup was taken against the rising edge before the launching fall. Fix:
  a setup multicycle of 1 (the next rising edge).
- **A gate that cuts its pulse still passed.** With one hold multicycle for both
  launching edges, an enable launched on CLK's rise was held against the fall before
  it. Fix: the hold edge per launching edge (-1 from the fall, -2 from the rise); an
  enable on the rising edge then fails hold by 2.9 ns at the fast corner (run 6).

## Real-number model

- **The model read 0.72 to 0.74 % high at every corner.** The shaper's block deck divided
  v(shout) by its source's 1 A, while part of that current flows into C_O, and the charge
  amplifier's deck, chained before it, already reads the current that enters the shaper:
  the share lost into C_O was counted twice (the product of the three block responses stood
  0.5 to 1.6 % above the channel's from 100 kHz to 1 MHz). Fix: a 0 V source VSHIN in
  `benches/model/shaper.sp` reads the current into the shaper, and the transimpedance is
  v(shout)/i(VSHIN); the product then follows the channel's within 0.1 % to 2 MHz, and the
  model reads 0.05 / 0.14 / 0.04 % off at tt / ss_cold / ff_hot (`notes/model.md`).
- **The 0.5 us mode read 1.25 % low at tt.** The first fit of the modes took the charge
  amplifier's response from csa.sp in the 1 us mode for every mode (model 56.13 mV against
  the transistors' 56.85 mV; `tclsh scripts/model.tcl` by hand with the tt header and netlist
  that signoff wrote for the model bench, a development run not kept). Cause: the csa deck's
  load is the shaper, and the shaper's input impedance, which takes the current from C_O,
  follows its feedback network: with the shaper in the 0.5 us mode the chain of the block
  responses peaks 0.96 % higher, in the 2 us mode 0.21 % lower. Fix: csa.sp runs at each
  mode and the model has the charge amplifier's share and rise per mode; 0.755 / 0.682 /
  0.417 % at tt / ss_cold / ff_hot (`notes/model.md`).
- **Clock buffers on CLK ahead of the sequencer's gate.** The stock clock-tree build buffered
  the ungated CLK net (nine clkbuf cells, two sinks), which would toggle at 1 MHz in
  power-down and after READY and draw 245 to 447 nA from DVDD. Fix: the tree is built on gclk
  alone (`CTS_ARGS ... -clk_nets gclk`); the routed netlist draws 2.14 nA at ff_hot, 70 C.

## Power-up

- **The filtered bias lines started from a dead bias when AVDD came after DVDD.** The
  sequencer timed the bypasses' opening by its count alone; with DVDD up, the count done and
  PD low, a late AVDD found the bypasses open and OUT settled through the filters' 160 us
  (171 us after a 10 us ramp, scratch run at tt). Fix: AVDD's power-on flag (cell avdd_por)
  resets the sequencer until AVDD has been up for its timer; own row startup_avdd_late.
- **A first flag that sensed the bias current rose 3 us after a power-down release.** It
  compared a copy of the reference diode (gate on NG) with a weak pull-up; NG charges from
  the pin's 1 uA alone after the release, so the flag, and with it the hold, would have come
  three clock cycles late at every corner (scratch run of the channel, 2.92 to 3.08 us), past
  the own row wake_swf_open (15 to 17 us); its unpowered state also read as "ok". Fix: a
  flag that does not depend on PD, a timer on AVDD alone (avdd_por).
- **The flag's DVDD keeper could hold OKA under the DVDD inverter's trip.** With the keeper
  at W 0.42 L 2 and its gate at DVDD 1.98 V, the AVDD inverter (AVDD 1.62 V, ss, 0 C) held OKA
  at 0.68 V against a trip of 0.82 V (operating point of the two devices alone). Fix: keeper
  L 8; OKA then sits at 1.50 V in that fight (1.53 V at ss, 70 C), and the keeper turns off as
  soon as the inverter after it flips.

## Peaking-time modes and the test pulse

- **Exactly halved and doubled elements missed both peaking times.** The charge amplifier's
  rise, the output pole and the op-amps add about 0.3 us to every mode, so tau2 and tau3 at 0.5
  and 2 times their 1 us values gave 0.665 and 1.711 us at tt (`signoff sim
  signoff/dogwood.toml pulse --corner tt --at tsel=0.5,1,2`, first cut). Fix: the 0.5 us mode
  scales both by 0.28, the 2 us mode tau2 by 2.5 and tau3 by 2.75 (0.504 and 2.011 us).
- **The shaper's loop had 50 deg of phase margin in the 2 us mode at ff_hot.** Doubling C_F2
  raises the loop's feedback factor at its crossing (stab at tsel=2, ff_hot: 50.3 deg). Fix:
  R_SX, 30 kohm in series with the added C_F2X: 60.6 deg at ff_hot; its 0.26 us pole is
  taken up by the mode's C3X.
- **The mode decoder drew 22 nA in power-down at ff_hot, 70 C.** Its gates were at L 0.15
  and an off device held all of AVDD (ipd 23.0 nA against 0.68 nA before; found by taking
  each new cell out of a scratch copy of the ipd deck's operating point). Fix: L 1 for every
  device of the decoder and L 0.5 for the test-pulse mux (0.79 nA).
- **The test-pulse mux's pfet leaked 0.42 nA at tt with TPEN low** (W 2, L 0.15, TP at AVDD
  and INJ at AVSS; mode_sw bench). Fix: L 0.5; 2.8 pA at ff_hot.
- **The 2 us mode was noisier than the 1 us mode at every C_det and I_DET.** Its C_F2 alone
  was scaled (x 2.5), so the gain at OUT fell to 0.40 of the 1 us mode's and the integrator's
  and output pole's noise weighed 2.5 times more in charge: ENC 261 / 272 / 257 e- at tt /
  ss_cold / ff_hot, and 191 against 129 e- at 0.1 nA (tt), from `make curves` at commit
  a48606b's circuits. Fix: R_F2 x 1.48 (R_F2L, at SHOUT's end, shorted by MSL in the other
  modes) and C_F2 x 1.5, so the gain is 0.65 and 50 fC at 10 nA tops at OUT where it does in
  the 1 us mode: ENC 224 / 236 / 218 e- (`signoff sim ... enc --at tsel=2`, scratch tree).
