# The sequencer's OpenROAD flow

`flow/run.tcl` takes `rtl/seq.sv` through the kit's stock OpenROAD flow (ORFS at
`$FLOW_HOME`, platform sky130hd) to a routed, finished layout, then times it in
OpenSTA one corner at a time. It is the command bench `flow` of
`signoff/dogwood.toml`, whose six rows (`flow_*`) read its figures.

    make flow          # tclsh flow/run.tcl, in build/flow (about 1 minute)
    make test-flow     # tclsh tests/test_flow.tcl, the report readers' tests
    make flow-png      # doc/seq_layout.png from the last make flow
    signoff sim signoff/dogwood.toml flow --out build/sim_flow

## What it does

- `flow/config.mk`: the design for ORFS. The SystemVerilog is read by the flow's own
  slang front end (`SYNTH_HDL_FRONTEND = slang`, yosys `read_slang -D SYNTHESIS`), so the
  kit's gate cell in the RTL is kept as written. `CORNERS = slow fast`:
  `sky130_fd_sc_hd__ss_100C_1v60` and `sky130_fd_sc_hd__ff_n40C_1v95` from
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib` (DVDD spans 1.62 to 1.98 V), so the
  flow repairs both. Synthesis maps at tt. A fixed 50 x 50 um die, 40 x 40 um core;
  setup and hold repaired to 0.1 ns.
- `flow/seq.sdc`: CLK at 10 ns (uncertainty 0.2 ns setup, 0.05 ns hold); 5 % derate,
  early 0.95 and late 1.05, on cell and net delays; PD and RST_N as asynchronous resets
  (a bound of one period by `set_max_delay -ignore_clock_latency`, removal cut by
  `set_false_path -hold`: the release is taken by the synchroniser); READY and CFRST
  with 2 ns output delay; the clock gate's check (below). The clock reaches the
  registers through the gate by propagation; CTS builds the tree on the gated net
  (`gclk`, 11 sinks, 3 buffers).
- `flow/run.tcl`: a fresh ORFS run (`NUM_CORES = 2`, `OR_SEED = 1`, `TMPDIR = /tmp`) in
  `$SIGNOFF_DIR/orfs` or `build/flow/orfs`; route_violations from the router's final DRC
  report, equal to the last "Number of violations" of its log; antenna_violations from
  the last `check_antennas` of the routing log, and again on the final layout.
- `flow/sta.tcl`: per corner, one OpenROAD run with that corner's Liberty alone,
  `6_final.odb`, the committed SDC, clocks propagated and the flow's OpenRCX SPEF
  (`6_final.spef`). It fails if a register is unclocked or a loaded net lacks
  parasitics, and gives the worst setup and hold slack over every path (registers,
  ports, the reset's bound, the gate's check).

A command bench prints its figures bare: `route_violations = 0` is judged as
`flow.route_violations` (tried in run 3 below). No `--corner` is needed: a bench with
`no_corners` runs once, at tt.

## The clock gate's check

OpenSTA infers no gating check on a plain AND cell (in run 1, `u_cg/B` was an
unconstrained pin; `sta::set_gated_clk_checks_enabled 1` and `set_clock_gating_check`
on the cell changed nothing). The SDC therefore states it as a data check on `u_cg`'s
pins when `u_cg` is an `and2`: the enable changes only while CLK is low. An integrated
gate (`dlclkp`, `sdlclkp`) needs nothing: its Liberty check is timed by OpenSTA as a
clock gating check. Any other cell, or no instance `u_cg`, stops the flow at its first
step with "seq.sdc: ...".

If the gate cell changes:
- to `sky130_fd_sc_hd__dlclkp_*` (or `sdlclkp_*`) named `u_cg`: nothing (scratch run 5);
- to another AND size (`and2_1`, `and2_2`, ...): nothing;
- to another cell, another pin order (CLK not on `A`), or another instance name: the
  `if` block at the end of `flow/seq.sdc`, which names `u_cg`, `A` and `B`.

OpenSTA warns "'u_cg/B' is not a valid endpoint" (STA-1551) when it reads the
multicycle paths; they apply nonetheless, as the edges in the reports show (setup
against the next rising edge at 10 ns, hold against the falling edge at 15 ns for an
enable launched at 15 ns).

## Runs and figures

All figures are OpenSTA's on the routed layout with OpenRCX parasitics (the extracted
layout), at the flow's slow and fast Liberty corners with the 5 % derate; slacks in ns.

| run | what | route | antenna | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|---|---|---|
| 1 | ORFS by hand in build/flowtry, OR_SEED 42, SDC without the gate's check | 0 | 0 | 3.763 | 0.632 | 4.500 | 0.158 |
| 2 | `tclsh flow/run.tcl` (build/flow), gate check with one hold multicycle | 0 | 0 | 2.8513 | 0.6067 | 4.1749 | 0.1486 |
| 3 | `signoff sim signoff/dogwood.toml flow --out build/sim_flow`, final SDC | 0 | 0 | 2.8513 | 0.6067 | 4.1749 | 0.1486 |
| 4 | `make flow` (build/flow), final SDC | 0 | 0 | 2.8513 | 0.6067 | 4.1749 | 0.1486 |

Run 3 met all six rows (flow_route, flow_antenna, flow_setup_slow, flow_hold_slow,
flow_setup_fast, flow_hold_fast); `dogwood:spec:flow_*` left `signoff/pending`. The
worst setup path at the slow corner is the gate's check (run launched on CLK's fall, 5 ns before the
next rise); the worst hold is sync1 to sync2 at the fast corner. In run 1 the router had 2
violations after its first iteration and 0 at its end; in runs 2 to 4 it had none after
its first. The layout is 582 um2 of cells (39 % of the core), 205 instances with fill, 11 registers.

Scratch checks on copies of `rtl/seq.sv` under build/ (not committed), final SDC:

| run | change to the RTL | route | antenna | setup slow | hold slow | setup fast | hold fast |
|---|---|---|---|---|---|---|---|
| 5 | the AND replaced by `sky130_fd_sc_hd__dlclkp_1 u_cg` | 0 | 0 | 2.5831 | 0.6278 | 4.1048 | 0.1568 |
| 6 | run on the rising edge of gclk (a gate that cuts its pulse) | 0 | 0 | 2.3592 | 0.6308 | 7.0379 | -2.8939 |
| 7 | the gate renamed `u_gate` | the flow stops at 1_synth: "seq.sdc: no clock gate u_cg", exit 1, no figure | | | | | |

Run 6 shows the gate's hold check catching a swapped edge: the flow pads the slow
corner, and the fast corner still fails by 2.9 ns.

## Files

`doc/seq_layout.png` is written by `make flow-png` (scripts/plot_layout.py, KLayout) from
run 4's GDS. The tests' report excerpts are `tests/cases/flow_*`, written for the tests.
