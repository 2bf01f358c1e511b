// Noise bench of the model.
`timescale 1ns/1ps
module tb_noise;
  real in_a, out_v, avdd_v;
  logic pd, clk, rst_n;
  wire ready;
  real idet, q, tpk_ns, warm_ns, span_ns, t0, out_tpk, out_max, t_max;
  integer count, k, fd;
  string table_path;

  dogwood_fe dut (.IN(in_a), .OUT(out_v), .AVDD(avdd_v), .PD(pd), .CLK(clk), .RST_N(rst_n), .READY(ready),
                  .TSEL(2'b00), .TPEN(1'b0), .TP(avdd_v));   // 1 us, test pulse off, TP at AVDD

  // the marker of benches/pulse.sp: PULSE(0 1 t0 1n 1n 9n)
  function automatic real marker(input real tn);
    if (tn <= 0.0 || tn >= 11.0) marker = 0.0;
    else if (tn < 1.0) marker = tn;
    else if (tn <= 10.0) marker = 1.0;
    else marker = 11.0 - tn;
  endfunction

  initial begin
    if (!$value$plusargs("idet=%f", idet)) idet = 1e-9;
    if (!$value$plusargs("q=%f", q)) q = 10e-15;
    if (!$value$plusargs("count=%d", count)) count = 300;
    if (!$value$plusargs("tpk_ns=%f", tpk_ns)) $fatal(1, "tb_noise: +tpk_ns is not given");
    if (!$value$plusargs("warm_ns=%f", warm_ns)) warm_ns = 8000.0;
    if (!$value$plusargs("span_ns=%f", span_ns)) span_ns = 2500.0;
    if (!$value$plusargs("table=%s", table_path)) table_path = "noise.dat";
    if (count < 1 || tpk_ns <= 0.0 || tpk_ns >= span_ns) $fatal(1, "tb_noise: bad count or times");
    pd = 1'b0; clk = 1'b0; rst_n = 1'b1;
    force dut.cfrst = 1'b0;     // switch open, as the pulse deck drives CFRST low
    in_a = idet;
    #0.1;
    avdd_v = dut.avdd_nom;
    fd = $fopen(table_path, "w");
    if (fd == 0) $fatal(1, "tb_noise: cannot write %s", table_path);
    $fdisplay(fd, "pulse out_tpk out_max t_max");
    // half a step off the model's steps, so that nothing races
    #0.4;
    for (k = 0; k < count; k++) begin
      in_a = idet;
      // settled afresh, the same operating point for every pulse
      dut.settle(idet, 1'b0);
      // noise alone first
      #(warm_ns);
      t0 = $realtime;
      out_max = -1e9; t_max = 0.0; out_tpk = 0.0;
      while ($realtime - t0 < span_ns) begin
        in_a = idet + q / 10e-9 * marker($realtime - t0 + 0.5);
        #1;
        // the model stepped at t - 0.5: OUT belongs to that step
        if (out_v > out_max) begin out_max = out_v; t_max = $realtime - 0.5 - t0; end
        if ($realtime - 0.5 - t0 < tpk_ns && $realtime + 0.5 - t0 >= tpk_ns) out_tpk = out_v;
      end
      $fdisplay(fd, "%0d %.9e %.9e %.6e", k, out_tpk, out_max, t_max * 1e-9);
    end
    $fclose(fd);
    $finish;
  end
endmodule
