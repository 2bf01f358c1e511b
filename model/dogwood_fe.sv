// dogwood_fe: timed real-number model of the macro (skeleton: pins and the
// sequencer; the analog equations follow).
`timescale 1ns/1ps
module dogwood_fe (
  input  real  IN,     // current drawn out of IN by the detector, A: I_DET plus signal pulses
  output real  OUT,    // shaped output, V
  input  real  AVDD,   // analog supply, V
  input  logic PD,     // power-down request, high = down, asynchronous
  input  logic CLK,    // bench clock, 1 MHz
  input  logic RST_N,  // chip reset, low = reset, asynchronous
  output logic READY   // high 60 cycles after release
);
  logic cfrst;         // reset switch across C_F held closed while high

  // the sequencer's own RTL
  seq u_seq (.clk(CLK), .rst_n(RST_N), .pd(PD), .cfrst(cfrst), .ready(READY));

  initial OUT = 0.0;
endmodule
