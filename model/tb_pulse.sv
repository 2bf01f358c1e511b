// Pulse bench of the model, after benches/pulse.sp.
`timescale 1ns/1ps
module tb_pulse;
  real in_a, out_v, avdd_v;
  logic pd, clk, rst_n;
  wire ready;
  real idet, q, t0_ns, stop_ns, mark, t;
  string table_path;
  integer fd;

  dogwood_fe dut (.IN(in_a), .OUT(out_v), .AVDD(avdd_v), .PD(pd), .CLK(clk), .RST_N(rst_n), .READY(ready));

  // the marker as benches/pulse.sp draws it: PULSE(0 1 t0 1n 1n 9n)
  function automatic real marker(input real tn);
    if (tn <= t0_ns || tn >= t0_ns + 11.0) marker = 0.0;
    else if (tn < t0_ns + 1.0) marker = tn - t0_ns;
    else if (tn <= t0_ns + 10.0) marker = 1.0;
    else marker = t0_ns + 11.0 - tn;
  endfunction

  initial begin
    if (!$value$plusargs("idet=%f", idet)) idet = 1e-9;
    if (!$value$plusargs("q=%f", q)) q = 10e-15;
    if (!$value$plusargs("t0_ns=%f", t0_ns)) t0_ns = 3000.0;
    if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 9000.0;
    if (!$value$plusargs("table=%s", table_path)) table_path = "pulse.dat";
    pd = 1'b0; clk = 1'b0; rst_n = 1'b1;
    avdd_v = -1.0;
    if (!$value$plusargs("avdd=%f", avdd_v)) avdd_v = -1.0;
    if (avdd_v < 0.0) avdd_v = dut.avdd_nom;
    force dut.cfrst = 1'b0;     // switch open, as the pulse deck drives CFRST low
    in_a = idet;
    fd = $fopen(table_path, "w");
    if (fd == 0) $fatal(1, "tb_pulse: cannot write %s", table_path);
    $fdisplay(fd, "time v(out) v(mark)");
  end

  // the signal current, q over the marker's 10 ns of area, evaluated at each step
  always begin
    #0.5;
    t = $realtime;
    in_a = idet + q / 10e-9 * marker(t + 0.5);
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
