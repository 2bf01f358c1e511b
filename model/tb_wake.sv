// Wake-up bench of the model, after benches/wake.sp.
`timescale 1ns/1ps
module tb_wake;
  real in_a, out_v, avdd_v, t;
  logic pd, clk, rst_n;
  wire ready;
  string table_path;
  integer fd;

  dogwood_fe dut (.IN(in_a), .OUT(out_v), .AVDD(avdd_v), .PD(pd), .CLK(clk), .RST_N(rst_n), .READY(ready),
                  .TSEL(2'b00), .TPEN(1'b0), .TP(avdd_v));   // 1 us, test pulse off, TP at AVDD

  function automatic real marker(input real tn);
    marker = ((tn > 65000.0 && tn <= 65010.0) || (tn > 285000.0 && tn <= 285010.0)) ? 1.0 : 0.0;
  endfunction

  initial begin
    if (!$value$plusargs("table=%s", table_path)) table_path = "wake.dat";
    avdd_v = dut.avdd_nom;
    pd = 1'b1; rst_n = 1'b1; clk = 1'b0;
    in_a = 1e-9;
    fd = $fopen(table_path, "w");
    if (fd == 0) $fatal(1, "tb_wake: cannot write %s", table_path);
    $fdisplay(fd, "time v(out) v(mark) v(csaout) v(cfrst) v(ready)");
    #5000 pd = 1'b0;
  end

  // 1 MHz, first rising edge at 0.5 us
  always #500 clk = ~clk;

  always begin
    #0.5;
    in_a = 1e-9 + 10e-15 / 10e-9 * marker($realtime + 0.5);
  end

  always begin
    #50;
    t = $realtime;
    $fdisplay(fd, "%.6e %.9e %.1f %.9e %0d %0d", t * 1e-9, out_v, marker(t), dut.csaout, dut.cfrst === 1'b1, ready === 1'b1);
    if (t >= 305000.0) begin
      $fclose(fd);
      $finish;
    end
  end
endmodule
