// Wake-up sequencer: holds the feedback reset, then flags ready and stops its clock.
// avdd_ok is AVDD's power-on flag (cell avdd_por, brought to DVDD): low while
// AVDD is absent and for a timer of some 5 to 14 us after it arrives. Like PD
// and RST_N it resets the sequencer, so the hold runs from the last of the
// three releases.
module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic avdd_ok,
  output logic cfrst,
  output logic ready
);

  // cycles from release, counted from the first clock edge; the synchroniser
  // takes the first two
  localparam int HOLD_AT  = 16;
  localparam int READY_AT = 60;
  localparam int SYNC     = 2;

  logic       arst_n;
  logic       sync1, sync2;
  logic [5:0] count;
  logic       run, gclk, set_n;

  assign arst_n = rst_n & ~pd & avdd_ok;

  // CLOCK GATE
  // Shut in reset and after READY, so that CLK then reaches only two gate inputs.
  // run is set asynchronously while CLK is low after a release (set_n low), so
  // the first rising CLK edge after the release is the first gated edge, and it
  // falls on a falling gated edge once READY is high. It changes only while CLK
  // is low, so gclk cannot glitch.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__or3b_1  u_set (.A(clk), .B(ready), .C_N(arst_n), .X(set_n));
  sky130_fd_sc_hd__dfbbn_1 u_run (.CLK_N(gclk), .D(~ready), .SET_B(set_n), .RESET_B(arst_n),
                                  .Q(run), .Q_N());
  sky130_fd_sc_hd__and2_4  u_cg  (.A(clk), .B(run), .X(gclk));
`else
  assign set_n = clk | ready | ~arst_n;
  assign gclk  = clk & run;

  always_ff @(negedge gclk or negedge arst_n or negedge set_n)
    if (!arst_n)     run <= 1'b0;
    else if (!set_n) run <= 1'b1;
    else             run <= ~ready;
`endif

  // release synchroniser
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      sync1 <= 1'b0;
      sync2 <= 1'b0;
    end else begin
      sync1 <= 1'b1;
      sync2 <= sync1;
    end

  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n)    count <= '0;
    else if (sync2) count <= count + 6'd1;

  // outputs registered
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      cfrst <= 1'b1;
      ready <= 1'b0;
    end else if (sync2) begin
      if (count == 6'(HOLD_AT - SYNC - 1))  cfrst <= 1'b0;
      if (count == 6'(READY_AT - SYNC - 1)) ready <= 1'b1;
    end

endmodule
