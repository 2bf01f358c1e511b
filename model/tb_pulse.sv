// Pulse bench of the model, after benches/pulse.sp: the detector's charge q
// in the marker's 10 ns. +tsel=0.5|1|2 sets the peaking time (1 us unless
// given). +tp_swing=V lets TP fall by V from AVDD as the marker's area grows,
// with TPEN high unless +tpen=0 (the test pulse: C_INJ V; give +q=0 for it
// alone); TP stays at AVDD and TPEN low without it.
`timescale 1ns/1ps
module tb_pulse;
  real in_a, out_v, avdd_v, tp_v;
  logic pd, clk, rst_n, tpen;
  logic [1:0] tsel;
  wire ready;
  real idet, q, t0_ns, stop_ns, mark, t, tsel_us, tp_swing;
  integer tpen_arg;
  string table_path;
  integer fd;

  dogwood_fe dut (.IN(in_a), .OUT(out_v), .AVDD(avdd_v), .PD(pd), .CLK(clk), .RST_N(rst_n), .READY(ready),
                  .TSEL(tsel), .TPEN(tpen), .TP(tp_v));

  // the marker as benches/pulse.sp draws it: PULSE(0 1 t0 1n 1n 9n)
  function automatic real marker(input real tn);
    if (tn <= t0_ns || tn >= t0_ns + 11.0) marker = 0.0;
    else if (tn < t0_ns + 1.0) marker = tn - t0_ns;
    else if (tn <= t0_ns + 10.0) marker = 1.0;
    else marker = t0_ns + 11.0 - tn;
  endfunction

  // the marker's area up to tn, in its 10 ns (0 before, 1 after)
  function automatic real marker_area(input real tn);
    if (tn <= t0_ns) marker_area = 0.0;
    else if (tn < t0_ns + 1.0) marker_area = 0.5 * (tn - t0_ns) ** 2 / 10.0;
    else if (tn <= t0_ns + 10.0) marker_area = (0.5 + (tn - t0_ns - 1.0)) / 10.0;
    else if (tn < t0_ns + 11.0) marker_area = 1.0 - 0.5 * (t0_ns + 11.0 - tn) ** 2 / 10.0;
    else marker_area = 1.0;
  endfunction

  initial begin
    if (!$value$plusargs("idet=%f", idet)) idet = 1e-9;
    if (!$value$plusargs("q=%f", q)) q = 10e-15;
    if (!$value$plusargs("t0_ns=%f", t0_ns)) t0_ns = 3000.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 9000.0;
    if (!$value$plusargs("table=%s", table_path)) table_path = "pulse.dat";
    if (!$value$plusargs("tsel=%f", tsel_us)) tsel_us = 1.0;
    if (tsel_us == 0.5) tsel = 2'b01;
    else if (tsel_us == 1.0) tsel = 2'b00;
    else if (tsel_us == 2.0) tsel = 2'b10;
    else $fatal(1, "tb_pulse: no peaking time %g us (0.5, 1 or 2)", tsel_us);
    if (!$value$plusargs("tp_swing=%f", tp_swing)) tp_swing = 0.0;
    if (!$value$plusargs("tpen=%d", tpen_arg)) tpen_arg = $test$plusargs("tp_swing=");
    tpen = (tpen_arg != 0);
    pd = 1'b0; clk = 1'b0; rst_n = 1'b1;
    avdd_v = -1.0;
    if (!$value$plusargs("avdd=%f", avdd_v)) avdd_v = -1.0;
    if (avdd_v < 0.0) avdd_v = dut.avdd_nom;
    tp_v = avdd_v;
    force dut.cfrst = 1'b0;     // switch open, as the pulse deck drives CFRST low
    in_a = idet;
    fd = $fopen(table_path, "w");
    if (fd == 0) $fatal(1, "tb_pulse: cannot write %s", table_path);
    $fdisplay(fd, "time v(out) v(mark)");
  end

  // the signal current, q over the marker's 10 ns of area, and TP's fall,
  // evaluated at each step
  always begin
    #0.5;
    t = $realtime;
    in_a = idet + q / 10e-9 * marker(t + 0.5);
    tp_v = avdd_v - tp_swing * marker_area(t + 0.5);
  end

  always begin
    #2;
    t = $realtime;
    $fdisplay(fd, "%.6e %.9e %.3f", t * 1e-9, out_v, marker(t));
    if (t >= stop_ns) begin
      $fclose(fd);
      $finish;
    end
  end
endmodule
