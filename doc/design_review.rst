Design review
=============

The plan was reviewed twice by reading only, before and after the first
circuits, by reviewers who had no part in it, and each later change of the
architecture once more (V: the bias and amplifiers, P: the drawn core and
the output pole, Q: the sequencer's clock gate shut in reset, C: the filtered bias lines, the
opened IREF pin and the bench's PMOS reference). W are the cases of a review of the
signed-off release (netlists, layout, benches and measurement code), B those of a review of
the plan beyond the specification that bear on the bias (B2 and B5, which bear on the modes,
are in the last section with M, the cases of the review of the modes and the test pulse). Each row is a case that held
for the plan, what was changed, and the run that covers it. Severity: high
means a row of the specification fails, medium means a row fails at one
corner or under one condition, low means a margin or a record.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The narrow reset PMOS has a threshold near 0.9 V, so holding it
       saturated would need VGG below AVSS; at ss_cold, 10 nA and a pulse
       CSAOUT runs into the top of the charge amplifier's swing.
     - high
     - VGG at AVSS; the reset unit chosen from operating-point runs of one
       unit at 0.1, 1, 10 and 30 nA per corner (W 0.84 um, L 40 um).
     - bench ``reset_op``; ``leak`` and ``lin`` print the highest CSAOUT
   * - R2
     - The shaper's output at 50 fC falls below a cascoded output stage's
       floor at ff_hot.
     - high
     - Two-stage op-amps with a floor under 0.15 V; C_F2 sized for the swing.
     - ``lin`` prints the lowest SHOUT
   * - R3
     - The noise budget left out the integrator's resistors.
     - medium
     - Resistors sized and budgeted.
     - ``enc`` prints each block's share
   * - R4
     - A VGG made from a nanoamp replica follows CSAOUT through the reset
       array's gate capacitance and slows the reset tenfold.
     - high
     - VGG is a stiff level: res_high_po to AVSS.
     - ``leak``: decay time after a 50 fC train against a 1 fC pulse
   * - R5
     - The supply-ripple budget added up only at tt.
     - medium
     - Budget redone at ff_hot; source gates decoupled to AVDD.
     - ``ripple`` prints CSAOUT, SHOUT and OUT
   * - R6
     - The op-amps' own 1/f noise reaches OUT at the chain's DC gain.
     - medium
     - Large input devices in the op-amps.
     - ``enc`` prints each block's share
   * - R7
     - Separate virtual-ground references spread OUT's baseline.
     - medium
     - One VINREP for both op-amps.
     - ``pulse`` prints OUT's baseline
   * - R8
     - The reset unit's mismatch is larger in weak inversion than estimated.
     - low
     - Stated; no row depends on it beyond the INL run with mismatch.
     - ``lin`` with 8 mismatch samples
   * - R9
     - With the reset switch closed the charge amplifier has little phase
       margin, so IN and CSAOUT ring while the switch is held.
     - high
     - A res_high_po in series with the switch puts the hold loop's zero
       below crossover.
     - ``stab`` prints pm_csa_hold_deg
   * - R10
     - CSAOUT climbs for about 100 us after the switch opens; a wake bench
       that stops early takes a drifting value as final.
     - medium
     - The wake bench runs to 300 us.
     - ``wake``
   * - S1
     - The linearity row allows 50 fC at any leakage up to 10 nA, but the plan
       sized CSAOUT only for 1 nA with 50 fC and 10 nA with 10 fC. At ss_cold
       and 10 nA the planned reset unit and C_F need about 1.42 V at CSAOUT,
       over the top of swing, and no bench looked there.
     - high
     - Reset unit L 40 um instead of 80, C_F 300 fF instead of 200 fF:
       1.28 V. The linearity bench runs 1 to 50 fC at 0.1, 1 and 10 nA and
       reports the worst INL.
     - ``lin`` at every corner, with its csaout_max_v
   * - S2
     - The wake bench took its reference gain and baseline from the end of its
       own run, so a reset switch that never opened would pass: OUT sits at
       the same wrong level and gives the same wrong pulse at 60 us and at
       the end.
     - high
     - The wake bench carries a second, identical channel that is active with
       its switch open from the start, on the same detector signal. Gain and
       baseline at 60 us after the release and at 285 us are held to that
       channel's. The start-up bench holds its baseline to such a channel on
       steady supplies too, and a row of the project's own times the switch's
       AVDD-level control after the level shifter.
     - ``wake``, ``startup``; row ``wake_swf_open``

Review of the first cut
-----------------------

The first cut met every transistor row on the schematic. Its review asked for margins and for
the records below. Figures are from ``signoff run signoff/dogwood.toml`` with the core
extracted, worst of tt, ss_cold and ff_hot, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - ENC 313 e- at ff_hot on the schematic, 11 % under the row, before the drawn core adds
       capacitance. The back end and the bias and fold mirrors carried most of it.
     - low
     - IBCSA cascode from the IREF pin, more mirror degeneration, quieter op-amps, an
       integrator op-amp of its own with a passive output pole, gain moved into the shaper.
       ENC 204 to 228 e- extracted, under the 300 e- target and the 250 e- stretch
       (``notes/enc.md``, attempts 4 to 7).
     - ``enc`` prints every share at every corner
   * - V2
     - Ripple 467 e- at ss_cold, 7 % under the row; 598 e- at the ss_rc_low crossing.
     - medium
     - The same bias work: the IBCSA cascode keeps the pin's ripple off the mirror, and MNF
       has headroom. 268 e- at ss_cold, 256 e- at ss_rc_low.
     - ``ripple``; ``make crossings``
   * - V3
     - Mismatch was run on INL alone, while the compensation's matching sets the gain shift and
       the op-amps' offsets set OUT's baseline.
     - low
     - Own row gain_shift_mismatch (8 samples): 0.26 to 0.38 %. The core's own row
       ratio_mismatch: sigma of I_M2/I_M1 1.13 %. OUT's baseline over 8 samples: sigma
       4.1 mV, band 0.48 to 0.78 V (``notes/mismatch.md``).
     - ``leak`` with samples; ``signoff/fe_core.toml``
   * - V4
     - The crossings of the ranges were not run.
     - medium
     - ``make crossings`` runs the short benches at five crossings. Ripple at ss_rc_low missed
       on the first cut and holds now; INL at ff_cold_high is 0.52 % FS, a margin to watch
       (``notes/crossings.md``).
     - ``make crossings``, outside CI
   * - V5
     - wake and start-up take most of CI's CPU; extraction adds nodes.
     - low
     - A longer maximum step in wake saved 4 % (201 s to 193 s at tt) and was not kept. With the
       core extracted, the mismatch row on leak and the core's configuration added,
       ``.ci/run`` on a clean clone took 5 min 30 s on 8 cores (37 min of CPU, so about 19 min
       on 2).
     - ``.ci/run`` time
   * - V6
     - bias.sch drew its 72 replica devices one by one.
     - low
     - Six bus-indexed instances of 12; the sorted netlists before and after are equal.
     - reading

Review of the changed plan
--------------------------

The changes of ``notes/plan_changes.md`` (the gain split, the integrator's output pole and its
own op-amp, the IBCSA cascode on the IREF pin, the drawn core) were reviewed by reading the
specification, the plan and that page only, with hand estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - With the integrator's feedback taken ahead of R_OUT, a probe at OUT would be outside the
       loop and show no margin.
     - medium
     - The stab bench probes the integrator at its op-amp's output, with R_OUT, C_OUT and the
       load on the loop's side: 110 deg at ff_hot. With 0 and 10 pF at OUT instead of 2 pF,
       110 and 113 deg (a copy of the bench, ``signoff sim ... --corner ff_hot``).
     - ``stab``
   * - P2
     - A model with only the shaper's and the integrator's time constants reads the 10 fC peak
       3 to 4 % high, past the model's 3 % row.
     - medium
     - The model carries the integrator's fitted pole and output pole and the closed-loop rise
       of the charge amplifier, the shaper and the integrator, each from a block run at the
       corner: 0.05 to 0.14 % from the transistors' peak.
     - ``model``, row model_agree
   * - P3
     - The passives alone peak at 0.80 us; the charge amplifier's and the shaper's closed-loop
       rise sets the rest, so the ballistic deficit moves with the corner.
     - low
     - Stated in ``notes/plan_changes.md``; the pulse bench judges the peaking time at every
       corner (0.855 to 1.185 us).
     - ``pulse``
   * - P4
     - The integrator's op-amp may run short of current on the rising edge of 50 fC where the
       RC is short.
     - medium
     - It ran short at ss_rc_low (INL 1.05 % FS, mismatch). M6 is now 18 units, 44 uA: 0.094 %
       FS there; signoff/crossing.toml holds the case as rows.
     - ``lin``; rows inl_ss_rc_low, inl_ss_rc_low_mismatch, inl_05_ss_rc_low
   * - P5
     - CSAOUT at ss_cold, 10 nA and 50 fC reaches the top of the charge amplifier's swing.
     - low
     - Already a row: lin runs 1 to 50 fC at 10 nA at every corner (inl_10n), CSAOUT 1.25 V
       at ss_cold and 1.29 V at the ss_rc_low crossing, INL at most 0.43 % FS.
     - ``lin``, row inl_10n
   * - P6
     - OUT's 10.9 kohm source resistance makes the gain and peaking time depend on the load:
       about -0.9 % with 5 pF and -2.9 % with 10 pF.
     - low
     - The pin table states the source resistance and the 2 pF load the rows hold for.
     - README
   * - P7
     - READY rises after the synchroniser and a registered count, so rows judged at READY would
       be judged late.
     - low
     - The wake rows are judged from 60 us after PD falls, not from READY (READY 59.5 us).
     - ``wake``
   * - P8
     - The IREF pin now sits at 0.90 to 1.04 V, and MNC has 0.11 to 0.14 V across it.
     - low
     - The pin table states the pin's level. A start-up with IREF from an on-chip PMOS source
       at 1.62 V was not run.
     - README; open
   * - P9
     - Several figures of the plan were stale (SHOUT's lowest point, the ripple conversion,
       the climb after wake-up, the current reserve).
     - low
     - Updated in ``notes/plan_changes.md``.
     - reading
   * - Q1
     - CLK reaches the run flop's SET_B through u_set, so OpenSTA may time the cell's own
       RESET_B-to-SET_B check as a same-edge setup in the clock group: -0.02 to -2.3 ns on a
       cut-down netlist with 0 to 2 ns of input delay on PD and RST_N.
     - high
     - Not seen with the project's constraints: PD and RST_N carry
       ``set_max_delay -ignore_clock_latency`` and no hold check, and the flow's own timing of
       the routed layout lists SET_B only in recovery checks (3.96 ns at the slow corner; worst
       setup 2.89 ns slow, 4.17 ns fast).
     - ``flow``, rows flow_setup_*
   * - Q2
     - The stock clock-tree build buffers CLK ahead of the gate (nine clkbuf cells on the
       routed CLK net), and those toggle at 1 MHz in power-down and after READY: 245 nA (tt)
       to 447 nA (ff, 70 C) from DVDD.
     - medium
     - The tree is built on gclk alone (``CTS_ARGS ... -clk_nets gclk`` in flow/config.mk); the
       routed netlist has no buffer on CLK. The ipd bench on the routed netlist (a scratch copy
       reading ``scripts/seq_spice.tcl``'s conversion of 6_final.v) gives 2.14 nA from DVDD at
       ff_hot, 0.87 nA at tt and 1.17 nA at ss_cold, 70 C.
     - ``flow``; scratch ipd run, ``notes/sequencer.md``
   * - Q3
     - A release 0.478 ns before a CLK rise (a window of about 0.2 ps at tt) leaves run
       metastable; its late fall clocks run once more and gclk pulses twice in one CLK high
       phase, so sync1 and sync2 both take the release and every count is one cycle early
       (the switch opens at 14.5 us, outside the own row's 15 to 17 us).
     - low
     - Accepted and stated in the datasheet: once in about 5 million releases at a 1 MHz clock.
       The wake rows are judged from 60 us after the release, which the early count does not
       move.
     - reading; datasheet
   * - Q4
     - READY rises 59 to 60 us after a release at 1 MHz (58 us in the Q3 case), not at 60.
     - low
     - The wake rows are judged at release + 60 us (as P7); the datasheet gives READY's time.
     - ``wake``; datasheet
   * - Q5
     - OpenSTA infers no gating check on u_cg's enable in this structure, so a skewed tree on
       CLK could pass a gclk runt unchecked.
     - low
     - flow/seq.sdc states the check on u_cg as a data check (the enable changes only while
       CLK is low), and with no tree on CLK (Q2) u_cg and u_set see the same CLK net.
     - ``flow``
   * - Q6
     - A PD pulse of about 79 ps after READY clears READY and sync2 but not sync1 or CFRST, and
       the count resumes from a mixed state.
     - low
     - The datasheet gives a least PD and RST_N pulse width of 2 ns.
     - datasheet
   * - Q7
     - A reset test that starts with PD high at time 0 and no edge leaves READY and run unknown
       in an event simulator.
     - low
     - The reset test drives PD and RST_N from unknown at time 0, so Icarus sees the reset's
       edge; its six cases (clock stopped low, stopped high, running) give 0 unknown outputs
       on the RTL and on the netlist of kit cells.
     - ``seq``, row seq_reset
   * - W1
     - SWF's gate hangs on the 58 um CFRST metal2 strip with no diode: Magic's antennacheck
       on the drawn core reports a metal2 ratio of 670.8 against 400.
     - medium
     - A tie-down diode (diode_pw2nd_05v5) on SWF's gate in fe_core's schematic and layout;
       the command bench ``antenna`` runs Magic's antennacheck on every drawn cell, with an
       own row of 0 violations. A fault patch removes the diode from the layout.
     - ``antenna``, row antenna; tests/test_antenna.tcl
   * - W2
     - Power-down shunted IREF to AVSS, so a chip's PMOS reference would dump about 1 uA into
       AVSS, 20 times the power-down row, unseen by a bench with an ideal source.
     - high
     - A transmission gate opens the pin in power-down; the shunt acts on the internal node
       REFIN. Every bench feeds IREF from the harness's PMOS mirror, whose output device AVDD
       meters.
     - ``ipd`` (iavdd_na, iref_na), row pin_margin
   * - W3
     - IREF reaches the fold current with a gain of about 240; with the PMOS mirror as the
       reference, ENC at ff_hot is 249.5 e- (the reference's share 101.5 e-).
     - high
     - The four gate lines the bias chain drives in csa_amp (FG, VBPCF, VBNCF, VBNF) are RC
       filtered, each bypassed while CFRST is high; IBCSA at 20 uA. ENC 173.7 / 178.1 /
       175.9 e- at tt / ss_cold / ff_hot on the schematic (attempt 10 in notes/enc.md), the
       reference's share about 9 e-. Fault: FG's bypass left closed while active gives 248 to
       284 e-.
     - ``enc``, rows enc, enc_stretch and enc_target (own, at most 200 e-)
   * - W4
     - Active current 474.6 uA at tt scales with IREF, so a reference 5.4 % high fails the
       500 uA row.
     - medium
     - IBCSA 40 -> 20 uA; IREF's tolerance (+-5 %) in the datasheet's pin table; iact runs a
       second channel with 1.05 uA into the pin: 449.5 and 477.6 uA at tt.
     - ``iact``, rows iact and iact_hi
   * - W5
     - ripple's figure was OUT's deviation from its own mean, so a dead OUT passed.
     - medium
     - The deviation is taken from the quiet run's baseline, and a 10 fC pulse in the rippled
       run (less the rippled run without it) must keep its gain within 1 % of the quiet run's.
     - ``ripple``, row ripple_gain; tests/test_meas.tcl post-4 and post-5 (a dead OUT fails)
   * - W6
     - The kit's pfet noise gives M1 0.79 of the detector's share in amplitude where the
       continuous-reset theory expects about 0.96.
     - low
     - No row changes. The datasheet's noise section gives ENC with M1 and M2 scaled to full
       shot noise (meas::enc_full_shot) beside the .noise figure, as an estimate.
     - ``enc``; ``tclsh scripts/datasheet_table.tcl DIR shot``; tests/test_meas.tcl enc-5
   * - W7
     - Files opened with summaries of themselves, the README and the datasheet repeated the pin
       table, citations lacked titles, meas::column_like was dead code, ten decks repeated one
       preamble.
     - low
     - Openers dropped; the pins in the datasheet only; a References section with both
       documents, cited by title and section; column_like removed; one harness in
       benches/fixture.sp for every channel and model deck. The schematics' wires come when
       each block is drawn.
     - reading
   * - B1
     - A capacitor on the 1 uA reference line cannot be charged in the 15.5 us hold.
     - medium
     - No capacitor added on the reference line: the filters sit on the diode lines (2.5 to
       20 uA) through their bypasses. wake prints each filtered line against the always-on
       channel at 15.5 us and 60 us after the release: within 0.9 mV and 0.22 mV at every
       corner.
     - ``wake`` (fg_hold_mv, fg_60_mv and the other lines), rows wake_baseline and wake_gain
   * - B3
     - Degenerating the fold source takes 0.34 to 0.42 V, but the top of CSAOUT has about
       0.12 V to spare at ss_cold.
     - medium
     - No degeneration; lin prints the least room between CSAOUT and the top of its swing
       (V(FX) less MPC's saturation voltage) over every run.
     - ``lin``, row csa_headroom (own, at least 50 mV)
   * - B4
     - With the IREF pin opened in power-down, an ideal bench source drives it into a junction.
     - high
     - Every bench feeds IREF from the harness's PMOS mirror, its output metered by ipd and
       iact; ipd prints the highest and lowest of IREF, IN and OUT in power-down.
     - ``ipd``, row pin_margin (own, at least 0 mV)
   * - C1
     - The harness's ideal 1 uA sink keeps running in power-down; counted in AVDD, the
       power-down current would be at least 1 uA against 50 nA.
     - high
     - The harness's diode stands on a copy of AVDD: AVDD meters the mirror's output device,
       which is what the macro takes from the chip's reference; the diode's current is the
       chip's, shared by its pixels. ipd prints the pin's current in power-down (iref_na, a
       few pA) and iavdd_na includes it.
     - ``ipd``, rows ipd and pin_margin
   * - C2
     - The bypass transmission gates (W 1 L 0.5) are near threshold at ss_cold with the line
       near mid-supply, so a filtered line may not follow in the hold and then settles through
       the filter's own time constant.
     - medium
     - Held for VBNF: 103 mV off at the hold and 12 mV at 60 us at ss_cold (notes/failures.md).
       Every bypass is now W 4 L 0.15.
     - ``wake``, each line's ``*_hold_mv`` and ``*_60_mv``
   * - C3
     - REFIN, shunted in power-down, is charged by 1 uA alone after the release; with a large
       decoupling the chain would still move when the bypasses open.
     - medium
     - No capacitor added on REFIN; FG, which follows the whole chain, is within 0.08 mV of
       the always-on channel at the end of the hold at every corner.
     - ``wake``, fg_hold_mv
   * - C4
     - A settled value taken at the end of a transient may still carry a 160 us tail.
     - low
     - wake compares with an always-on channel of the same run, which starts from its
       operating point with CFRST low, not with an end value.
     - ``wake``
   * - C5
     - The MOS capacitors sit near threshold, so their capacitance may be well under its
       nominal value at ss_cold.
     - low
     - Not run as its own check: the filters' transfer is not printed. The enc and ripple rows
       include the kit's capacitance at each corner, and ENC is within 4.4 e- over the
       corners.
     - ``enc``, ``ripple``
   * - C6
     - About 70 pF of gate and 50 res_high_po units are 0.025 to 0.03 mm^2 per pixel.
     - low
     - A record for drawing csa_amp (notes/plan_changes.md); no row bounds the area.
     - reading
   * - C7
     - The harness's sink is noiseless; .noise shows the filters only with CFRST low.
     - low
     - The enc bench runs active with CFRST low and prints the reference's share
       (enc_reference_e); the noise of a real reference generator is not run.
     - ``enc``
   * - C8
     - If CFRST rose only on a clock edge after PD, the open bypasses would slow the
       power-down clamps by the filters' time constants.
     - low
     - The sequencer raises CFRST asynchronously with PD (rtl/seq.sv, its reset), so every
       bypass closes at once.
     - ``seq``, row seq_bench
   * - C9
     - The detector's leakage has no defined source in power-down; the input could drift
       below AVSS.
     - low
     - SWF closes in power-down and the leakage flows from AVSS; ipd prints the lowest of
       IREF, IN and OUT (vpin_min_mv, IN about -0.9 mV at ff_hot).
     - ``ipd``

Power-up with the quiet bias
----------------------------

X are the cases of a review of the quiet bias (its changed schematics, benches and notes, with
scratch decks at tt). The bypasses of the bias filters open when CFRST falls, which the
sequencer timed by its count alone. Figures are from ``signoff sim signoff/dogwood.toml
startup_avdd_late startup_ref_rest -j 6`` on the tree that carries the change (core extracted,
other blocks from their schematics), unless a row names a scratch run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The reference starts from rest (its 1 uA sink on at 1 us, 100 pF gate line) with PD low
       from the start: IBCSA is 1.1 V off when the bypasses open; OUT is within 2 mV only from
       285 us.
     - medium
     - A rule of use in the datasheet's power-up section: IREF within 1 % before PD or RST_N
       is released. Row startup_ref_rest: PD released at 170 us, once the reference's diode is
       within 1 % (0.37 to 0.58 % off at the release); OUT settles 17.3 to 19.2 us after it.
       The rule broken is a record (``notes/powerup.md``).
     - ``startup_ref_rest``, row startup_ref_rest
   * - X2
     - DVDD up, the count done, PD low, then AVDD in 10 us: the bypasses are open from the
       start and OUT is within 2 mV only 171 us after the ramp's end.
     - high
     - AVDD's power-on flag (cell avdd_por) resets the sequencer until AVDD has been up for
       its timer, so the hold runs again from AVDD's arrival. OUT settles 23.6 to 33.0 us after
       the ramp's end; the flag rises 5.8 to 13.7 us after it. Fault avdd_ok_strapped (the
       sequencer's input tied to DVDD).
     - ``startup_avdd_late``, row startup_avdd_late
   * - X3
     - Ten 50 fC hits leave the filtered lines a few mV off for 100 us; INL at ff_hot rose
       from 0.12 to 0.19 % FS and gain shift from 0.42 to 0.60 % with the filters, cause not
       traced.
     - low
     - Traced at ff_hot with each filter's bypass held closed in a scratch copy: FG's filter
       alone accounts for it (INL 0.187 -> 0.122 % FS, gain shift 0.598 -> 0.463 %); the
       cascode and sink filters move neither. FG's filter is the one the noise needs, so every
       filter stays (``notes/powerup.md``).
     - ``lin``, ``leak`` (scratch copies)

F is the reading of the first plan, a flag on the bias current (a copy of the reference
diode against a weak pull-up). Its scratch run put the flag 2.9 to 3.1 us after a power-down
release, and it was replaced before it was built; the cases that bear on the plan as built
are answered in G.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The unpowered, uncharged flag reads "ok": as AVDD ramps, the inverter follows AVDD
       before the sense node does.
     - high
     - The flag as built starts "not ok": its timer node FLK sits on a capacitor to AVSS and
       the Schmitt trigger holds OKA low until FLK has charged.
     - ``startup_avdd_late`` (flag_us)
   * - F2
     - The flag's output floats with AVDD absent.
     - high
     - A DVDD keeper holds OKA low while AVDD is absent; it turns off once OKA is driven high.
     - ``startup_avdd_late`` (DVDD first)
   * - F3
     - An analog flag on the sequencer's asynchronous reset: slow edges and runts.
     - high
     - A Schmitt trigger on FLK; the release passes the sequencer's two-flop synchroniser as
       PD and RST_N do (``rtl/seq.sv``, ``flow/seq.sdc``).
     - ``seq``, row seq_bench
   * - F4
     - The flag means a fraction of the bias current, not a working channel; slow ramps.
     - medium
     - See G1.
     - G1
   * - F5
     - The flag comes after a power-down release and moves the hold.
     - medium
     - Confirmed by a scratch run (2.9 to 3.1 us, ``notes/failures.md``); the flag as built does
       not depend on PD and is high through power-down with AVDD steady.
     - ``wake``, row wake_swf_open
   * - F6
     - DVDD-level highs holding AVDD pfets off in power-down at ff_hot (AVDD 1.98, DVDD 1.62).
     - medium
     - The level shifters take PD and CFRST on nfet gates only (cross-coupled, ``lvlshift``);
       AVDD current in power-down stays at the ipd row's figure.
     - ``ipd``, row ipd
   * - F7
     - AVDD first: the level shifters' outputs are undefined with DVDD absent.
     - medium
     - They are full latches whose capacitors set their outputs high at AVDD's power-up
       (power-down, reset closed); a record with AVDD first (``notes/powerup.md``).
     - record
   * - F8
     - The benches do not prove READY honest, nor slow ramps, dips or AVDD first.
     - medium
     - See G1, G2, G5, G6.
     - G
   * - F9
     - The planted fault tests only a wire.
     - medium
     - See G9.
     - G9
   * - F10
     - Dropping the cascode filters argued from noise alone.
     - low
     - No filter is dropped (X3).
     - X3
   * - F11
     - The flag's current in power-down and at its transitions.
     - low
     - The flag as built draws 11 to 56 pA from AVDD once its timer has run (the cell alone,
       five corners); ipd includes it.
     - ``ipd``

G is the reading of the plan as built (``notes/plan_changes.md``, "Power-up"). One reviewer
read it with the specification only.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A slow AVDD ramp: the timer's node follows AVDD, so the flag rises below the operating
       range and the bypasses may open on a rising AVDD.
     - high
     - Open as a limit of the flag, held by a rule of use. The cell alone: on a 100 us ramp the
       flag rises at AVDD 1.58 to 1.64 V, on a 1 ms ramp at 1.09 to 1.29 V (five corners and
       temperatures). The datasheet asks for AVDD from 0 to 1.62 V within 100 us, or PD or
       RST_N held until AVDD is in range; a record of the channel on a 1 ms ramp is in
       ``notes/powerup.md``. A level detector is not built.
     - record
   * - G2
     - Dips and brown-outs: a dip to 1.0 or 1.2 V leaves the flag high; a dip to 0.5 V drops
       it but skips the timer.
     - high
     - Open as a limit, held by a rule of use: AVDD below 1.62 V is outside the operating
       range, and the chip asserts PD or RST_N through any such excursion. The cell alone:
       dips to 1.0 V (20 us) and 1.2 V (200 us) leave OK high; to 0.5 V (20 us) OK falls and
       rises again at once; to 0 V for 1 ms the timer runs again (7.1 to 12.5 us).
     - record
   * - G3
     - The DVDD keeper against the AVDD inverter at AVDD 1.62, DVDD 1.98.
     - medium
     - Confirmed for the first sizing (OKA 0.68 V against a trip of 0.82 V); keeper L 8
       gives 1.50 V at ss, 0 C and 1.53 V at ss, 70 C (``notes/failures.md``).
     - ``startup_avdd_late`` at ss_cold
   * - G4
     - The timer's spread over corners and temperatures.
     - medium
     - The cell alone after a 10 us ramp: 5.2 us (ff, 0 C, 1.98 V) to 13.7 us (ss, 0 C,
       1.62 V); 13.4 us at ss, 70 C. With the hold, OUT settles at most 33.0 us after the ramp.
     - ``startup_avdd_late``
   * - G5
     - startup_avdd_late's reference is on from the operating point; with DVDD first the
       datasheet's IREF rule is broken by construction; READY is not checked.
     - high
     - The rule reads: IREF within 1 % before the last of PD's release, RST_N's release and
       the flag's rise, which on a slow ramp can come before AVDD's ramp ends, so the chip
       holds PD or RST_N until its reference is within 1 %; the harness's reference
       follows AVDD's ramp from its operating point, as a reference on the chip's own supply
       would. The row is the one the case asks for (2 mV baseline).
     - ``startup_avdd_late``, ``startup_ref_rest``
   * - G6
     - AVDD first, or DVDD returning while AVDD is steady: the sequencer's flops start
       arbitrary.
     - high
     - A rule of use: RST_N low while DVDD ramps (the chip's reset). The level shifters'
       power-up state holds the analog part in power-down meanwhile; a record in
       ``notes/powerup.md``.
     - record
   * - G7
     - Runts on the asynchronous reset.
     - low
     - The Schmitt trigger on FLK gives one edge on a ramp; the release is synchronised.
       No runt bench on the transistors.
     - ``seq``
   * - G8
     - Power-down current with the flag.
     - low
     - ipd runs with the flag in the macro at 70 C, from its operating point.
     - ``ipd``, row ipd
   * - G9
     - The planted fault tests only a wire; nothing plants a slip inside the flag.
     - medium
     - The fault ties the sequencer's input to DVDD, as a flag left out would; it is caught at
       every corner by startup_avdd_late. No fault inside the flag is planted.
     - fault avdd_ok_strapped

Peaking-time modes and the test pulse
-------------------------------------

M are the cases of a review of the plan of the modes and the test pulse (pins TSEL[1:0],
TPEN and TP; the switched elements of the shaper and the integrator; C_INJ and its mux),
read by one fresh reviewer with the specification alone, before the circuits were built; B2
and B5 are the two cases of the review of the plan beyond the specification that bear on
them. Figures are from ``signoff sim signoff/dogwood.toml BENCH --at tsel=0.5,2`` on the tree
that carries the change (core extracted, the other blocks from their schematics), unless a
row names another run; the final figures are in the datasheet's modes section with their run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B2
     - Switching R4 alone for the 2 us mode doubles the integrator's gain with tau3 and
       quadruples the leakage term at OUT: 50 fC at 10 nA clips at every corner.
     - high
     - The 0.5 us mode shortens R_F2 (the leakage term falls to 0.28) and parks part of C3;
       the 2 us mode lengthens R_F2 1.48 times and C_F2 1.5 times and adds C3X (gain 0.65,
       leakage term 1.48; after N's change). At 10 nA and ss_cold OUT's baseline is 0.63 /
       0.76 / 0.85 V and its top with 50 fC 0.89 / 1.11 / 1.07 V (0.5 / 1 / 2 us; lin's
       highest OUT). INL 0.06 to 0.29 % FS in the new modes.
     - ``lin`` at tsel 0.5 and 2, rows inl_05, inl_2, shift_05, shift_2
   * - B5
     - 20 fF of C_INJ gives at most 32 fC at ss_cold through a transmission gate and 17 fC
       through an nfet alone; electrons need a falling step.
     - high
     - C_INJ about 40 fF on IN in the drawn core, a transmission-gate mux (tp_mux) from TP to
       its bottom plate and an nfet to AVSS; TP idles at AVDD and falls in 10 ns through
       1 kohm in the bench; TPEN is static from the operating point of each run.
     - ``tp``, rows tp_charge_10, tp_charge_50, tp_off
   * - M1
     - Doubling C_F2 raises the shaper loop's feedback factor at its crossing from 0.44 to
       0.62: about 51 deg of phase margin at ff_hot in the 2 us mode.
     - medium
     - Confirmed by stab at tsel=2: 50.3 deg at ff_hot (C_F2X then 8.64 pF). R_SX, 30 kohm
       in series with C_F2X, holds the added capacitor's share back at the crossing: 60.6 deg
       at ff_hot (a switched Miller capacitor, the review's proposal, would have changed the
       op-amp of the 1 us mode). After N's change (C_F2X 2.88 pF) 61.1 deg at ff_hot.
     - ``stab`` at tsel 0.5 and 2, rows stab_05_* and stab_2_*
   * - M2
     - With TPEN high TP's own ripple reaches IN through C_INJ: 10 mV at 1 MHz on a TP line
       that idles at AVDD is about 1400 e- at OUT, against 500 e- for AVDD's ripple.
     - medium
     - A rule of use in the datasheet: the ripple row holds with TPEN low, as the ripple
       bench runs; with TPEN high TP is a signal input and its noise is the pulser's. No
       row with TPEN high.
     - ``ripple`` (TPEN low); datasheet
   * - M3
     - A fast return of TP after a 1.25 V step injects 50 fC of holes; OUT falls below the
       integrator's floor and the reset device cuts off.
     - medium
     - TP rises back slowly: the datasheet asks for at least 20 us from low to high, and
       the tp bench never returns TP within a record.
     - datasheet
   * - M4
     - The peaking time is not defined; exactly doubled and halved elements miss 2 and 0.5 us
       by 11 to 25 %.
     - medium
     - The peaking time is the locked rows' own: from the charge's arrival to the peak of
       OUT. Exactly scaled elements gave 0.665 and 1.711 us at tt (first cut); the elements
       were set from runs so that it is 0.504 and 2.011 us at tt.
     - ``pulse``, rows tpeak_05, tpeak_2 and their every-corner rows
   * - M5
     - tp_off sits at its own limit: 80 aF of wiring from TP to IN is 0.2 % of 40 fF, and
       0.22 % at the low MIM corner.
     - medium
     - TP does not enter the core: only INJ does, held at AVSS by the mux's nfet with TPEN
       low; the core's INJ route is kept off IN (layout/fe_core.tcl). The limit stays 0.2 %.
     - ``tp``, row tp_off
   * - M6
     - A C3X switch wired to the 0.5 us line shifts the 2 us peaking time by about -31 %,
       inside the every-corner band of 40 %: the fault is caught at tt only.
     - low
     - Own rows tpeak_ratio_05 and tpeak_ratio_2: the mode's peaking time over the 1 us
       mode's at the same corner, within 10 %. With the fault the ratio is 1.17 to 1.18 at
       every corner (``signoff sim ... pulse --at tsel=2`` on a patched copy).
     - fault c3x_on_short_line, row tpeak_ratio_2
   * - M7
     - The tp bench would toggle TPEN while active, which the rules forbid; the toggle itself
       injects 72 fC.
     - low
     - Each of the tp bench's three runs starts from its own operating point with TPEN
       static (enabled 0.25 V, enabled 1.25 V, disabled 1.25 V).
     - ``tp``
   * - M8
     - The gain shift in a longer mode is more sensitive to the compensation's mismatch.
     - low
     - A record: shift_2 is 0.5 to 1.1 % over the corners, shift_05 1.1 to 2.5 % (the
       largest at ff_hot); the mismatch samples run only in the 1 us mode
       (gain_shift_mismatch).
     - ``lin`` at tsel 0.5 and 2
   * - M9
     - The time after a mode change is not defined; the decoder has no break-before-make.
     - low
     - mode_change judges, after each change, the time until OUT is within 2 mV of the new
       mode's baseline (its mean over the 2 us before the next event), at 1 and 10 nA; the
       switches' overlap is part of what it sees. The restored 1 us mode against the first:
       own rows mode_restore_gain and mode_restore_baseline.
     - ``mode_change``
   * - M10
     - The new cells' leakage in power-down is not budgeted.
     - low
     - It was not small: the decoder at L 0.15 drew 22 nA at ff_hot, 70 C (ipd 23.0 nA).
       Decoder at L 1 and the mux's devices at L 0.5: ipd 0.79 nA. mode_sw prints each
       switch's on-resistance and leakage at the operating point of each mode.
     - ``ipd``, row ipd; ``mode_sw``
   * - M11
     - A global pulser holding TP high while a pixel's AVDD is down forward-biases the mux
       pfet's drain into the AVDD well.
     - low
     - A rule of use in the datasheet: TP at most AVDD + 0.3 V at all times (the pulser on
       the pixels' AVDD). Not run.
     - datasheet

N are the cases of a second review, by one more fresh reviewer with the specification and the
plan of one change alone: the first 2 us mode scaled C_F2 alone (x 2.5), so its gain at OUT
was 0.40 of the 1 us mode's and its ENC 261 e- at tt (against 174 e- in the 1 us mode); the
change adds R_F2L (81 kohm, R_F2 x 1.48) and keeps C_F2X at 2.88 pF (C_F2 x 1.5): gain 0.65,
ENC 224 / 236 / 218 e- (tt / ss_cold / ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - At 10 nA SHOUT sits 60 mV under SHIN in the 2 us mode, 20 mV lower than before; with
       50 fC it may reach the shaper op-amp's output floor.
     - medium
     - lin prints SHOUT's lowest level over every run: 0.289 V at ff_hot and 0.375 V at
       ss_cold in the 2 us mode, above the 1 us mode's 0.263 V at ff_hot.
     - ``lin`` at tsel 2 (shout_min_v), row inl_2
   * - N2
     - R_F2L's shorting switch at SHIN's end would be the first closed switch on the virtual
       ground in the 1 us mode: its 14 fF of gate on AVDD would inject AVDD's ripple.
     - low
     - R_F2L and its switch MSL sit at SHOUT's end, where the gate couples into the op-amp's
       output. Ripple at OUT 85 / 71 / 99 e- (tt / ss_cold / ff_hot) against 85 / 71 / 98 e-
       before the change (``signoff sim ... ripple``).
     - ``ripple``, row ripple
   * - N3
     - The closed switch moves the 1 us mode: its 0.1 to 0.4 kohm adds to R_F2.
     - low
     - mode_sw prints its on-resistance, 0.10 to 0.29 kohm (0.06 to 0.17 % of R_F2); the 1 us
       mode's rows are run again on the changed netlist (datasheet), gain at tt 7.579 against
       7.576 mV/fC before.
     - ``mode_sw``, every 1 us row
   * - N4
     - The 2 us mode's leakage term is 1.48 times the 1 us mode's: at ss_cold OUT reaches the
       end of its swing with 50 fC near 20 nA, against about 23 nA in the 1 us mode.
     - low
     - The datasheet states each mode's leakage term and its range at full scale; the 30 nA
       stretch row is the 1 us mode's alone.
     - datasheet
   * - N5
     - The change's figures were at one corner each.
     - low
     - Every row of the 2 us mode runs at the three corners in the sign-off run named in the
       datasheet.
     - rows of the 2 us mode

