Design review
=============

The plan was reviewed twice by reading only, before and after the first
circuits, by reviewers who had no part in it, and each later change of the
architecture once more (V: the bias and amplifiers, P: the drawn core and
the output pole, Q: the sequencer's clock gate shut in reset). Each row is a case that held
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
     - low
     - Not changed. INL at the crossings with the short RC is 0.43 to 0.52 % FS, against
       0.12 % at the lock's corners, which is the margin this case costs.
     - ``lin``; ``make crossings``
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
