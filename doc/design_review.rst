Design review
=============

The plan was reviewed twice by reading only, before and after the first
circuits, by reviewers who had no part in it. Each row is a case that held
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
