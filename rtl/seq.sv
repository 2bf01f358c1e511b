// Wake-up sequencer: holds the feedback reset, then flags ready and stops its clock.
module seq (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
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
  logic       run, gclk;

  assign arst_n = rst_n & ~pd;

  // clock gate: run falls only after gclk has fallen, so gclk cannot glitch;
  // once stopped, clk reaches only the NAND input of one AND2
`ifdef SYNTHESIS
  sky130_fd_sc_hd__and2_4 u_cg (.A(clk), .B(run), .X(gclk));
`else
  assign gclk = clk & run;
`endif

  always_ff @(negedge gclk or negedge arst_n)
    if (!arst_n) run <= 1'b1;
    else         run <= ~ready;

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
