# Sequencer

The sequencer (`rtl/seq.sv`) runs on DVDD from the 1 MHz bench clock. PD high, RST_N low or
avdd_ok low resets it at once: CFRST = 1, READY = 0, count = 0. We count the clock edges from
the release, the last of PD falling, RST_N rising and avdd_ok rising. Edge 1 is the first rising
CLK edge after it. Edges 1 and 2 pass the two-flop synchroniser, CFRST falls on edge 16 and
READY rises on edge 60. With the first edge 0.5 us after the release (the benches' clock),
CFRST opens 15.5 us and READY rises 59.5 us after it.

avdd_ok is AVDD's power-on flag (cell `avdd_por`), on the DVDD side, and is asynchronous to
CLK like PD and RST_N (`flow/seq.sdc`). The model `model/dogwood_fe.sv` derives it from its
input AVDD: with AVDD above AVDD_ON = 1.0 V from time 0 the flag is up at 1 ns; it falls at once
when AVDD drops below 1.0 V, and rises T_POR_NS = 15 us after AVDD last came back above it. A
dip shorter than the timer starts the timer again from the dip's end, so the whole count
restarts 15 us after AVDD's last return.

Two points of the model's flag matter to the sequencer's flops in RTL simulation. The flag
starts low by an assignment at time 0, not by a declaration's initial value: that value is in
place before any process waits, so the flops' `negedge arst_n` never came and they kept X
(the RTL bench then failed with X on both outputs, and the model's wake bench `model/tb_wake.sv`
never saw CFRST or READY). And each timer is a call of an automatic task with its own epoch: a
variable declared in the forked block was one for all timers, so a timer started before a dip
raised the flag 15 us after the first return, not the last (the AVDD dip in the flag's timer
below caught it: CFRST on edge 8 and READY on edge 52).

The clock gate is three kit cells, instantiated under `SYNTHESIS`:

| cell | instance | function |
|---|---|---|
| sky130_fd_sc_hd__and2_4 | u_cg | gclk = CLK and run |
| sky130_fd_sc_hd__dfbbn_1 | u_run | run: cleared by the reset, set while set_n is low, takes ~READY on a falling gclk |
| sky130_fd_sc_hd__or3b_1 | u_set | set_n = CLK or READY or not (RST_N and not PD and avdd_ok) |

In reset and after READY, run is 0 and CLK reaches only an input of u_cg and one of u_set,
whose output is held by its other inputs. After a release, set_n goes low in the first
CLK-low half and sets run, so the first gated edge is the first rising CLK edge after the
release, as before. run changes only while CLK is low, so gclk cannot glitch. A release
within a gate delay of a rising CLK edge can leave run late or metastable and give a short
first gclk pulse. Only sync1 then has a D input that differs from its output, and the second
synchroniser stage absorbs it, as it would a late release.

Yosys' `read_slang` does not take a flop with both an asynchronous set and reset, so run is
written behaviourally only outside `SYNTHESIS`.

## Logic benches

`signoff sim signoff/dogwood.toml seq` (or `make seq-test`) runs `scripts/seq_bench.tcl`, which
builds the synthesised netlist with `make seq` and runs two benches in Icarus, each on the RTL
and on `build/seq/seq_syn.v` with the kit's Verilog models (`primitives.v` and
`sky130_fd_sc_hd.v`, `-DFUNCTIONAL -DUNIT_DELAY=#1`), whose flops start at X:

- `benches/seq_tb.sv` drives the model `model/dogwood_fe.sv`, with the sequencer's RTL inside,
  AVDD at 1.8 V from time 0, and counts edges after each release. It checks CFRST on edge 16 and
  READY on edge 60, each once and within 2 ns of a rising CLK edge; PD before CFRST falls,
  between CFRST and READY, after READY and as a 10 ns pulse, each in both clock halves; RST_N low
  in both clock halves and with the clock stopped low and high; a release while the clock is
  stopped, counted from its first edge once it runs; PD at power-up with no clock; PD and RST_N
  overlapping. Outputs must reach their reset levels within 2 ns and stay there while a reset is
  held, and no gated clock edge may reach the flops in reset or after READY (posedges of
  `u_seq.gclk`, and any change of the count and synchroniser flops, counted while each reset is
  held and after READY).
- Its AVDD cases keep the bench's own copy of the flag (low at once below 1.0 V, up 15 us after
  AVDD's last return, one timer a return), which sets where the edges are counted from, and check
  the model's flag against it: low at once, still low 10 ns before the timer runs out and up
  10 ns after. AVDD goes to 0 V or to 0.95 V: after READY in the clock-high and the clock-low
  half, and back in the other half; before CFRST falls (edge 10, clock high) and between CFRST and
  READY (edge 35, clock low); as a 10 ns dip at edge 40; as a 1 us dip 7 us into the flag's timer,
  which starts the timer again from its end; with the clock stopped high, the flag rising while
  it is stopped; with PD high over the flag's rise, and with PD falling inside the timer. Each
  time the outputs reach their reset levels within the bound, stay there with no gated clock
  edge and no flop change while AVDD is low and through the timer, and CFRST falls on edge 16 and
  READY rises on edge 60 counted from the flag's rise, each once. AVDD sagging to 1.1 V, above the
  threshold, during the count and after READY, changes nothing.
- The bench prints `failures = N` over 551 checks (553 on the netlist, where an output may take
  5 ns instead of 2 ns to follow); the script stops if either run reports fewer than 500.
- `benches/seq_reset_tb.sv` holds PD, RST_N or avdd_ok from power-up with the clock stopped low,
  stopped high or running, then runs through a release, READY, the clock stopping and a second
  reset (RST_N after PD, PD after RST_N or avdd_ok). It samples CFRST and READY 282 times in each
  of the nine cases and counts each X or Z. A netlist that has no READY 70 us after the release
  also counts as a failure.

The script prints `failures` (both benches, both netlists) and `unknown_outputs`, which signoff reads as `seq.failures` and
`seq.unknown_outputs`. It exits non-zero when a compile or a run fails or a count is missing,
repeated or garbled (tests in `tests/test_seq_bench.tcl`).

Results from `tclsh scripts/seq_bench.tcl build/seq_test` on the present RTL and model:
551 checks and 0 failures on the RTL, 553 checks and 0 failures on the netlist, 282 samples and
0 unknown outputs in each of the 18 reset cases; the script printed `failures = 0` and
`unknown_outputs = 0`. `tclsh tests/test_seq_bench.tcl` passed its 7 tests.

The planted fault `tests/faults/seq_ready_early.patch` raises READY on edge 59. With the bench
before the AVDD cases (259 checks), on a patched copy of the tree, `signoff sim
signoff/dogwood.toml seq --out build/sim_seq_fault` gave 44 failures (22 on the RTL, 22 on the
netlist) and missed the seq_bench row, and a scratch configuration holding only the seq bench,
the seq_bench row and this fault gave `PASS faults` with `signoff run --only faults,spec`.
With the present benches, `tclsh scripts/seq_bench.tcl build/seq_test` on a patched copy gave
`failures = 80` (40 of 551 checks on the RTL, 40 of 553 on the netlist) and
`unknown_outputs = 0`.

RTL that leaves avdd_ok out of the reset (`arst_n = rst_n & ~pd`) cannot be built into the
SPICE netlist (`scripts/seq_spice.tcl` stops on the unconnected port), so it was run on the RTL
alone, in a scratch copy: `benches/seq_tb.sv` gave 68 failures over 511 checks (the outputs
stay at READY when AVDD drops), and `benches/seq_reset_tb.sv +reset=avdd_ok` 462 unknown
outputs and 1 failure in each clock case.

## Power-down current on DVDD

Until now run was set by the reset, so in power-down the gated clock reached all eleven
flops, and their clock inverters switched at 1 MHz. We split the DVDD current of the ipd bench
(whole macro in power-down, clock running, average over 20 to 30 us) into leakage, measured
with CLK held low (a scratch copy of `benches/ipd.sp` with the clock source replaced by a
grounded driver), and clocking, the difference. The kit cells are simulated as transistors
(their schematics, no extraction), the core extracted and the other analog blocks as
schematics. tt runs at 70 C, as the ipd row does.

| RTL | corner | DVDD current, nA | CLK held low (leakage), nA | clocking, nA |
|---|---|---|---|---|
| run set in reset | ff_hot (DVDD 1.62 V) | 160.62 | 1.26 | 159.36 |
| run set in reset | tt (DVDD 1.8 V) | 174.03 | 0.57 | 173.46 |
| run set in reset | ss_cold (DVDD 1.98 V) | 187.42 | | |
| run cleared in reset | ff_hot | 1.375 | 1.328 | 0.05 |
| run cleared in reset | tt | 0.621 | 0.591 | 0.03 |
| run cleared in reset | ss_cold | 0.853 | | |

Runs: the old RTL in a scratch copy of the tree, `signoff sim signoff/dogwood.toml ipd --corner
C` into `build/sim_ipd_{ff,tt,ss}_old`, and the clock-held-low deck into
`build/sim_ipdnoclk_ff_old` and `build/sim_ipdnoclk_tt70_old` (`--at temp=70`). The present
RTL: `build/sim_ipd_ff_new`, `build/sim_ipd_tt_new`, `build/sim_ipd_ss_new`,
`build/sim_ipdnoclk_ff_new` and `build/sim_ipdnoclk_tt70_new`. The clocking figures are
differences of two runs. The dfbbn and or3b cells leak 0.07 nA more than the dfstp and
clkinv that they replace, at ff_hot.

Closing the gate in reset removes 99 % of the sequencer's power-down current, so we keep it.

## Whole-macro benches after the change

| bench | corner | result | run |
|---|---|---|---|
| wake | tt | CFRST at the AVDD level opens 15.5 us after the release (wake_swf_open, 15 to 17 us), READY at 59.5 us, gain error 0.313 % (wake_gain), baseline error 0.041 mV (wake_baseline) | build/sim_wake_tt_new |
| wake | ss_cold | 15.504 us, READY at 59.5 us, 0.242 %, 0.037 mV | build/sim_wake_ss_new |
| wake | ff_hot | 15.5 us, READY at 59.5 us, 0.410 %, 0.035 mV | build/sim_wake_ff_new |
| startup | tt | baseline within 2 mV at 38.4 us, READY at 79.505 us (chip reset released at 20 us, clock from 12 us) | build/sim_startup_tt_new |
| startup | ss_cold | 39.14 us, READY at 79.505 us | build/sim_startup_ss_new |
| startup | ff_hot | 37.54 us, READY at 79.505 us | build/sim_startup_ff_new |
| ipd | ff_hot, tt, ss_cold | AVDD 0.691, 0.354 and 0.208 nA (at most 50) | build/sim_ipd_{ff,tt,ss}_new |

The runs are `signoff sim signoff/dogwood.toml BENCH --corner C --out RUN`, with the core
extracted, every other analog block its schematic and the sequencer the kit cells'
transistors from `build/seq/seq.sp`.

## The routed netlist in power-down

The figures above come from the synthesised netlist, which has no clock tree. The stock flow's
first layout of this RTL had nine clkbuf cells on CLK ahead of the gate: the tree builder saw CLK
as a clock net with two sinks (u_cg and u_set) and balanced it against the gated tree. Those
buffers toggle at 1 MHz in power-down and after READY. The flow now builds its tree on gclk
alone (`CTS_ARGS` in flow/config.mk), and the routed netlist has no buffer on CLK.

The ipd bench on the routed netlist: `tclsh scripts/seq_spice.tcl
build/flow/orfs/results/sky130hd/seq/base/6_final.v build/seq_routed/seq.sp`, then a scratch
copy of benches/ipd.sp that includes it, run by `signoff sim` on a scratch configuration at
70 C (kit cells as transistors, core extracted, other blocks from schematics):

| corner | DVDD current in power-down, routed netlist (nA) | synthesised netlist (nA) |
|---|---|---|
| ff_hot (DVDD 1.62 V) | 2.14 | 1.38 |
| tt (DVDD 1.8 V) | 0.87 | 0.62 |
| ss_cold (DVDD 1.98 V) | 1.17 | 0.85 |

The routed netlist's extra leakage is the input and output buffers and the gclk tree. The
layout's wiring capacitance is not in either run.
