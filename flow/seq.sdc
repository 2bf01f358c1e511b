# Timing constraints of the wake-up sequencer, for the stock flow and for the
# final timing in flow/sta.tcl. Ports are named, and the clock gate by its RTL
# instance name; the clock reaches the registers through it by propagation.
current_design seq

# CLK is a 1 MHz bench clock; the sequencer is closed at 10 ns.
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and wires, data and clock: early paths run 5 % fast,
# late paths 5 % slow.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# Ports are driven by a kit buffer and see a small gate load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PD, RST_N and avdd_ok reset every register asynchronously. Their release is
# asynchronous to CLK: the two-flop synchroniser takes it, and every other
# register's next state equals its reset state until sync2 rises. The reset
# keeps a bound of one period to every register; its removal (hold) check
# against CLK is cut, as no clock phase can be required of the release.
set async_inputs [get_ports {pd rst_n avdd_ok}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# READY and CFRST go to the analog part, which samples neither on CLK: they
# are bounded to settle within 8 ns of the edge that launched them.
set outputs [get_ports {cfrst ready}]
set_output_delay -max 2.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs

# The clock gate u_cg (the RTL's own instance name). An integrated gate cell
# (a latch and an AND, sky130_fd_sc_hd__dlclkp or sdlclkp) carries its check
# on the enable in Liberty, and OpenSTA times it. A plain AND (CLK on A, the
# enable run on B) gets no check from OpenSTA, so the gating check is stated
# as a data check on its pins: the enable may change only while CLK is low,
# after the falling edge that ends a pulse (hold) and before the next rising
# edge (setup). Any other cell, or no u_cg, stops the flow here until its
# check is written.
set cg [get_cells -quiet u_cg]
if {[llength $cg] != 1} {
  error "seq.sdc: no clock gate u_cg"
}
set cg_cell [get_property $cg ref_name]
if {[string match sky130_fd_sc_hd__and2_* $cg_cell]} {
  set cg_clk [get_pins u_cg/A]
  set cg_en  [get_pins u_cg/B]
  set_data_check -rise_from $cg_clk -to $cg_en -setup 0.0
  set_data_check -fall_from $cg_clk -to $cg_en -hold 0.0
  # A data check's default edges are zero-cycle. Setup: against the next
  # rising edge. Hold: against the falling edge that ends the pulse before
  # that rising edge, which is the launching edge for an enable launched on
  # CLK's fall (as run is), and the next falling edge for one launched on
  # CLK's rise (which would cut the pulse short, and so fails).
  set_multicycle_path -setup 1 -to $cg_en
  set_multicycle_path -hold -1 -fall_from [get_clocks clk] -to $cg_en
  set_multicycle_path -hold -2 -rise_from [get_clocks clk] -to $cg_en
} elseif {![string match sky130_fd_sc_hd__*dlclkp_* $cg_cell]} {
  error "seq.sdc: the clock gate u_cg is a $cg_cell, with no gating check stated here"
}
