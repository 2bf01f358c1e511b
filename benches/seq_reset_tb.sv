`timescale 1ns/1ps
module seq_reset_tb;

  localparam real HALF = 500.0;

  logic pd, clk, rst_n, avdd_ok;
  logic clock_on;
  wire  cfrst, ready;

  seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .avdd_ok(avdd_ok), .cfrst(cfrst), .ready(ready));

  int samples = 0;
  int unknown = 0;
  int failures = 0;

  // an X or Z on either output counts once for each output
  task automatic sample(input string where);
    samples++;
    if ($isunknown(cfrst)) begin
      unknown++;
      $display("UNKNOWN at %0.1f ns: cfrst=%b %s", $realtime, cfrst, where);
    end
    if ($isunknown(ready)) begin
      unknown++;
      $display("UNKNOWN at %0.1f ns: ready=%b %s", $realtime, ready, where);
    end
  endtask

  task automatic sample_over(input real duration, input int count, input string where);
    repeat (count) begin
      #(duration / count);
      sample(where);
    end
  endtask

  // CLOCK
  // Toggles on multiples of 500 ns while clock_on is set; a stopped clock keeps its level.
  initial begin
    forever begin
      #(HALF);
      if (clock_on) clk = ~clk;
    end
  end

  // POWER-UP CASE
  // +reset=pd, +reset=rst_n or +reset=avdd_ok picks the reset held from time 0,
  // +clock=low, high or running the clock's state; the flops start wherever the
  // netlist leaves them. The second reset is RST_N after PD, PD after the others.
  string reset_pin, clock_state;

  initial begin
    if (!$value$plusargs("reset=%s", reset_pin)) reset_pin = "pd";
    if (!$value$plusargs("clock=%s", clock_state)) clock_state = "low";
    if (!(reset_pin == "pd" || reset_pin == "rst_n" || reset_pin == "avdd_ok") ||
        !(clock_state == "low" || clock_state == "high" || clock_state == "running")) begin
      $display("seq_reset_tb: bad case reset=%s clock=%s", reset_pin, clock_state);
      $finish;
    end
    $display("seq_reset_tb: reset=%s clock=%s", reset_pin, clock_state);

    clk = (clock_state == "high");
    clock_on = (clock_state == "running");
    pd = (reset_pin == "pd");
    rst_n = (reset_pin != "rst_n");
    avdd_ok = (reset_pin != "avdd_ok");

    // held in reset from power-up
    #(10.0);
    sample("10 ns after power-up");
    sample_over(20_000.0, 20, "in reset from power-up");
    clock_on = 1'b1;
    sample_over(10_000.0, 40, "in reset, clock running");

    // released: the count runs to READY and the clock stops
    pd = 1'b0;
    rst_n = 1'b1;
    avdd_ok = 1'b1;
    sample_over(70_000.0, 140, "counting");
    sample_over(10_000.0, 20, "after READY");
    if (cfrst !== 1'b0 || ready !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: no READY 70 us after release (cfrst=%b ready=%b)", $realtime, cfrst,
               ready);
    end
    clock_on = 1'b0;
    sample_over(10_000.0, 10, "after READY, clock stopped");

    // the other reset, with the clock stopped, then running
    if (reset_pin == "pd") rst_n = 1'b0;
    else pd = 1'b1;
    #(10.0);
    sample("10 ns after a second reset, clock stopped");
    sample_over(10_000.0, 10, "second reset, clock stopped");
    clock_on = 1'b1;
    sample_over(10_000.0, 40, "second reset, clock running");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $display("seq_reset_tb: done");
    $finish;
  end

endmodule
